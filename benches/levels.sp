level-dependent gain at f0

.include $ROOT/benches/channel.inc

* settle pulse at power-up; the tone starts at 1 ms, before settle falls at
* 1.5 ms, so the input switch must keep it off the gates
vsettle settle 0 dc {vdd} pwl(0 {vdd} 1.5m {vdd} 1.51m 0)
vamplitude amplitude 0 0.0025
vfrequency frequency 0 1000
bsignal tone 0 v = 0.9 + v(amplitude) * sin(2 * pi * v(frequency) * max(time - 1m, 0))

* AC stimulus in series with the tone
vsignal signal tone dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/f0.ctl
alter vfrequency dc=$&f0_hz

* run 40 periods at each level
let step = 1 / f0_hz / 256
let stop = 1m + 40 / f0_hz
set step = "$&step"
set stop = "$&stop"
alter vamplitude dc=0.0025
tran $step $stop 0 $step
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
