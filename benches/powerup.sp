power-up and gate reset

.include $ROOT/benches/channel.inc

* vx starts on a rail, as after the channel was off, with settle high for 5 ms
.param vx_start=0
.ic v(xdut.vx)={vx_start}
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.0001m 0)
vsignal signal 0 0.9

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* release vx at fcode 4
tran 10u 40m 0 10u

* time after which vout stays within 1 mV of its value at 40 ms
meas tran final find v(xdut.vout) at=40m
set final = "$&final"
let error_mv = 1000 * abs(v(xdut.vout) - $final)
meas tran settle_s when error_mv=1 cross=last
let settle_ms = 1000 * settle_s
echo "settle_ms = $&settle_ms"
meas tran final_mean avg v(xdut.vout) from=35m to=40m
let offset_mv = 1000 * abs(final_mean - 0.9)
echo "offset_mv = $&offset_mv"

* the same at fcode 1, where G_H slews vx with a quarter of its tail
alter vfcode2 dc=0
alter vfcode0 dc=$supply
tran 10u 40m 0 10u
meas tran vx_start_v find v(xdut.vx) at=0
meas tran fcode1_mean avg v(xdut.vout) from=35m to=40m
let fcode1_offset_mv = 1000 * abs(fcode1_mean - 0.9)
echo "fcode1_offset_mv = $&fcode1_offset_mv"

* the same at fcode 1 with vx starting on vdd; reset reloads the circuit,
* so the codes that the search left in gl and gh are written again
alterparam vx_start=$supply
reset
.include $ROOT/benches/codes.ctl
alter vfcode2 dc=0
alter vfcode0 dc=$supply
tran 10u 40m 0 10u
meas tran vx_start_v find v(xdut.vx) at=0
meas tran fcode1_high_mean avg v(xdut.vout) from=35m to=40m
let fcode1_offset_mv = 1000 * abs(fcode1_high_mean - 0.9)
echo "fcode1_offset_mv = $&fcode1_offset_mv"
alterparam vx_start=0
reset
.include $ROOT/benches/codes.ctl

* the same start at fcode 4 with settle released after 0.1 ms; the gates
* then settle through the pseudo-resistors alone, so the run reports the
* error it leaves. gmin puts about 1e13 ohm across each stack junction, so
* the real recovery is slower still.
alter @vsettle[pwl] = [ 0 $supply 0.1m $supply 0.1001m 0 ]
tran 10u 10 0 10m
let error_mv = 1000 * abs(v(xdut.vout) - $final)
meas tran nopulse_1s_mv find error_mv at=1
meas tran nopulse_10s_mv find error_mv at=10
echo "nopulse_1s_mv = $&nopulse_1s_mv"
echo "nopulse_10s_mv = $&nopulse_10s_mv"
.endc
.end
