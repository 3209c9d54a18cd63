supply current at fcode 4

.include $ROOT/benches/channel.inc

* settle pulse at power-up, input at vref
vsettle settle 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.0001m 0)
vsignal signal 0 0.9

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* mean current from vdd, which also feeds iref
tran 20u 25m 0 20u
meas tran idd avg i(vdd) from=7m to=25m
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
.endc
.end
