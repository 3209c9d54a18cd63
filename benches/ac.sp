ac response at fcode 4

.include $ROOT/benches/channel.inc

* settle high for the trim, low for the response
vsettle settle 0 {vdd}
vsignal signal 0 dc 0.9 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* release the gates
alter vsettle dc=0
op
let vout_offset_mv = 1000 * (v(xdut.vout) - v(vref))
let vx_offset_mv = 1000 * (v(xdut.vx) - v(vref))
echo "vout_offset_mv = $&vout_offset_mv"
echo "vx_offset_mv = $&vx_offset_mv"
.include $ROOT/benches/f0.ctl
let q = f0_hz / (high_hz - low_hz)
echo "q = $&q"
.endc
.end
