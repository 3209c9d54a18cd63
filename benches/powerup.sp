power-up and gate reset

.include $ROOT/benches/channel.spice

* settle pulse from 0.1 ms to 1.1 ms after every node starts at 0 V
vsettle settle 0 dc {vdd} pwl(0 0 0.1m 0 0.11m {vdd} 1.1m {vdd} 1.11m 0)
vsignal signal 0 0.9

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* start every node at 0 V with the supply on; gmin as small as the
* stacks need, which the transient allows because it starts from uic
option gmin=1e-15
tran 10u 30m 0 10u uic

* time after which vout stays within 1 mV of its value at 30 ms
meas tran final find v(xdut.vout) at=30m
set final = "$&final"
let error_mv = 1000 * abs(v(xdut.vout) - $final)
meas tran settle_s when error_mv=1 cross=last
let settle_ms = 1000 * settle_s
echo "settle_ms = $&settle_ms"

* the same start with settle held low; the gates then settle through the
* pseudo-resistors alone, so the run reports the error it leaves
alter @vsettle[pwl] = [ 0 0 1 0 ]
tran 10m 10 0 10m uic
let error_mv = 1000 * abs(v(xdut.vout) - $final)
meas tran nopulse_1s_mv find error_mv at=1
meas tran nopulse_10s_mv find error_mv at=10
echo "nopulse_1s_mv = $&nopulse_1s_mv"
echo "nopulse_10s_mv = $&nopulse_10s_mv"
.endc
.end
