ac response at fcode 4

.include $ROOT/benches/channel.spice

* settle high for the trim, low for the response
vsettle settle 0 {vdd}
vsignal signal 0 dc 0.9 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* release the gates and sweep
alter vsettle dc=0
op
let vout_offset_mv = 1000 * (v(xdut.vout) - v(vref))
let vx_offset_mv = 1000 * (v(xdut.vx) - v(vref))
echo "vout_offset_mv = $&vout_offset_mv"
echo "vx_offset_mv = $&vx_offset_mv"
ac dec 200 20 50k

* centre and bandwidth from the -3 dB points of a second-order bandpass
let gain_db = vdb(out)
meas ac peak_db max gain_db
let edge_db = peak_db - 3
meas ac low_hz when gain_db=edge_db rise=1
meas ac high_hz when gain_db=edge_db fall=1
let f0_hz = sqrt(low_hz * high_hz)
let q = f0_hz / (high_hz - low_hz)
echo "f0_hz = $&f0_hz"
echo "q = $&q"
echo "gain_db = $&peak_db"
.endc
.end
