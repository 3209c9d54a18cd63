power-up and gate reset

.include $ROOT/benches/channel.spice

* supply ramp and settle pulse; vsettle is altered for the run without it
vsettle settle 0 dc 0 pwl(0 0 0.1m 0 0.11m {vdd} 1.1m {vdd} 1.11m 0)
vsignal signal 0 0.9
.ic v(xdut.vout)=0 v(xdut.vx)=0

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* final vout with the gates on their nodes
alter vsettle dc=$supply
op
let final = v(xdut.vout)

* supply ramp from zero, settle pulse from 0.1 ms to 1.1 ms
alter @vdd[pwl] = [ 0 0 100u $supply ]
tran 10u 30m 0 10u uic
let error_mv = 1000 * abs(v(xdut.vout) - final)
meas tran settle_s when error_mv=1 fall=last
let settle_ms = 1000 * settle_s
echo "settle_ms = $&settle_ms"
meas tran pulse_error_mv find error_mv at=30m
echo "pulse_error_mv = $&pulse_error_mv"

* the same ramp with settle held low; the gates then settle through the
* pseudo-resistors alone, so the run reports the error it leaves
alter @vsettle[pwl] = [ 0 0 1 0 ]
tran 10m 10 0 10m uic
let error_mv = 1000 * abs(v(xdut.vout) - final)
meas tran nopulse_1s_mv find error_mv at=1
meas tran nopulse_10s_mv find error_mv at=10
echo "nopulse_1s_mv = $&nopulse_1s_mv"
echo "nopulse_10s_mv = $&nopulse_10s_mv"
.endc
.end
