level-dependent gain at f0

.include $ROOT/benches/channel.inc

* the product's 5 ms settle pulse; the tone starts at 4.5 ms, before settle
* falls, so the input switch must keep it off the gates
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.01m 0)
vamplitude amplitude 0 0.0025
vfrequency frequency 0 1000
bsignal tone 0 v = 0.9 + v(amplitude) * sin(2 * pi * v(frequency) * max(time - 4.5m, 0))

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
let small_stop = 4.5m + 20 / f0_hz
let large_step = 1 / f0_hz / 192
let large_stop = 4.5m + 40 / f0_hz
set small_step = "$&small_step"
set small_stop = "$&small_stop"
set step = "$&large_step"
set stop = "$&large_stop"
alter vamplitude dc=0.0025
tran $small_step $small_stop 0 $small_step
let output = v(out) - v(outref)
wrdata small.txt output
alter vamplitude dc=0.25
tran $step $stop 0 $step
let output = v(out) - v(outref)
wrdata large.txt output

* mean of vout over the last 10 periods, against vref
let begin = $stop - 10 / $f0
meas tran vout_mean avg v(xdut.vout) from=$&begin to=$stop
let vout_shift_mv = 1000 * (vout_mean - 0.9)
echo "vout_shift_mv = $&vout_shift_mv"
.endc
.end
