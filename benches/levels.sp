level-dependent gain at f0

.include $ROOT/benches/channel.inc

* the product's 5 ms settle pulse; in the release run the tone starts at
* 4.5 ms, before settle falls, so the input switch must keep it off the gates
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.01m 0)
vamplitude amplitude 0 0.0025
vfrequency frequency 0 1000
vstart start 0 4.5m
bsignal tone 0 v = 0.9 + v(amplitude) * sin(2 * pi * v(frequency) * max(time - v(start), 0))

* AC stimulus in series with the tone
vsignal signal tone dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/f0.ctl
alter vfrequency dc=$&f0_hz

* run 20 periods of the small tone, which needs only its fundamental, and
* 40 periods of the large one; both steps are set before the first transient
* because f0_hz lives in the ac plot
let small_step = 1 / f0_hz / 64
let small_stop = 20 / f0_hz
let large_step = 1 / f0_hz / 192
let large_stop = 40 / f0_hz
let release_stop = 4.5m + 40 / f0_hz
set small_step = "$&small_step"
set small_stop = "$&small_stop"
set step = "$&large_step"
set stop = "$&large_stop"
set release_stop = "$&release_stop"

* tones from the held state
* Settle stays low and each transient starts from the operating point with
* the gates on their stacks and hold switches, where the channel lives. The
* tone starts at zero phase, so no step reaches C1.
alter vsettle dc=0
alter vsettle pwl = [ 0 0 1 0 ]
alter vstart dc=0
option sparse
alter vamplitude dc=0.0025
tran $small_step $small_stop 0 $small_step
let output = v(out) - v(outref)
wrdata small.txt output
alter vamplitude dc=0.25
tran $step $stop 0 $step
let output = v(out) - v(outref)
wrdata large.txt output

* mean drift of vout over the last 20 periods of the large tone
let first_begin = $stop - 20 / $f0
let first_end = $stop - 10 / $f0
meas tran vout_first avg v(xdut.vout) from=$&first_begin to=$&first_end
meas tran vout_last avg v(xdut.vout) from=$&first_end to=$stop
let held_mv = 1000 * (vout_last - 0.9)
let drift_mv = 1000 * (vout_last - vout_first)
echo "held_mv = $&held_mv"
echo "drift_mv = $&drift_mv"

* large tone present while settle falls
option klu
alter vsettle dc=$supply
alter vsettle pwl = [ 0 $supply 5m $supply 5.01m 0 ]
alter vstart dc=4.5m
tran $step $release_stop 0 $step
let begin = $release_stop - 10 / $f0
let early = $release_stop - 20 / $f0
meas tran vout_mean avg v(xdut.vout) from=$&begin to=$release_stop
meas tran vout_early avg v(xdut.vout) from=$&early to=$&begin
let vout_shift_mv = 1000 * (vout_mean - 0.9)
let release_drift_mv = 1000 * (vout_mean - vout_early)
echo "vout_shift_mv = $&vout_shift_mv"
echo "release_drift_mv = $&release_drift_mv"
.endc
.end
