tone present at the release of settle

.include $ROOT/benches/channel.inc

* the product's 5 ms settle pulse; the tone starts at 4.5 ms, before settle
* falls, so the input switch must keep it off the gates
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.01m 0)
vfrequency frequency 0 1000
bsignal tone 0 v = 0.9 + 0.25 * sin(2 * pi * v(frequency) * max(time - 4.5m, 0))

* AC stimulus in series with the tone
vsignal signal tone dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/f0.ctl
alter vfrequency dc=$&f0_hz

* 40 periods of 0.5 Vpp from 4.5 ms
let step = 1 / f0_hz / 192
let stop = 4.5m + 40 / f0_hz
set step = "$&step"
set stop = "$&stop"
tran $step $stop 0 $step

* mean of vout over the last 10 periods and its change from the 10 before
let begin = $stop - 10 / $f0
let early = $stop - 20 / $f0
meas tran vout_mean avg v(xdut.vout) from=$&begin to=$stop
meas tran vout_early avg v(xdut.vout) from=$&early to=$&begin
let vout_shift_mv = 1000 * (vout_mean - 0.9)
let release_drift_mv = 1000 * (vout_mean - vout_early)
echo "vout_shift_mv = $&vout_shift_mv"
echo "release_drift_mv = $&release_drift_mv"
.endc
.end
