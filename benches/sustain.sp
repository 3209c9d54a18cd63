sustained tone at f0

.include $ROOT/benches/channel.inc

* the product's settle pulse, then 0.5 Vpp from the release at zero phase
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.0001m 0)
vfrequency frequency 0 1000
bsignal tone 0 v = 0.9 + 0.25 * sin(2 * pi * v(frequency) * max(time - 5.01m, 0))

* AC stimulus in series with the tone
vsignal signal tone dc 0 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

.include $ROOT/benches/f0.ctl
alter vfrequency dc=$&f0_hz
let tone_step = 1 / f0_hz / 128
let tone_stop = 5.01m + 300 / f0_hz
set tone_step = "$&tone_step"
set tone_stop = "$&tone_stop"

* gmin below the stacks' conductance at 70 C only
* At 27 C and 0 C an operating point at a lower gmin leaves the stacks'
* inner nodes up to 0.3 V off their neighbours, where the saturated units
* carry no defined current, or does not converge at all. Those records keep
* the benches' 1e-13 S, which shunts the stacks and makes them faster than
* silicon.
if $corner_temp > 50
  option gmin=1e-15
end
option sparse

save v(out) v(outref) v(xdut.vout) v(xdut.vx)
tran $tone_step $tone_stop 0 $tone_step
let output = v(out) - v(outref)
set wr_singlescale
wrdata sustain.txt output v(xdut.vout) v(xdut.vx)
echo "release_s = 5.01e-3"
.endc
.end
