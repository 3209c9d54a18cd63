level-dependent gain at f0

.include $ROOT/benches/channel.inc

* settle high for the trim; the tones then run from the held state
vsettle settle 0 dc {vdd}
vamplitude amplitude 0 0.0025
vfrequency frequency 0 1000
bsignal tone 0 v = 0.9 + v(amplitude) * sin(2 * pi * v(frequency) * time)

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
set small_step = "$&small_step"
set small_stop = "$&small_stop"
set step = "$&large_step"
set stop = "$&large_stop"

* tones from the held state
* Settle stays low and each transient starts from the operating point with
* the gates on their stacks and hold switches, where the channel lives, at
* 2e-13 S as in the f0 search. The tone starts at zero phase, so no step
* reaches C1.
alter vsettle dc=0
option sparse gmin=2e-13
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

.endc
.end
