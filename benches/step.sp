envelope settling after 20 dB steps

.include $ROOT/benches/channel.inc

* settle pulse at power-up, then 5, 50, 500, 50 and 5 mVpp in whole periods
* from 5.5 ms on; each level changes at a zero crossing of the tone
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.0001m 0)
vfrequency frequency 0 1000
bphase phase 0 v = v(frequency) * max(time - 5.5m, 0)
bsignal tone 0 v = 0.9 + sin(2 * pi * v(phase)) * pwl(v(phase),
+ 0, 0.0025, 20, 0.0025, 20.001, 0.025, 35, 0.025, 35.001, 0.25,
+ 50, 0.25, 50.001, 0.025, 65, 0.025, 65.001, 0.0025, 100, 0.0025)

* AC stimulus in series with the tone
vsignal signal tone dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/f0.ctl
alter vfrequency dc=$&f0_hz

* run the level sequence
let step = 1 / f0_hz / 96
let stop = 5.5m + 87 / f0_hz
tran $&step $&stop 0 $&step
let output = v(out) - v(outref)
wrdata step.txt output
.endc
.end
