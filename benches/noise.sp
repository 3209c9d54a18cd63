input-referred noise at fcode 4

.include $ROOT/benches/channel.inc

* settle high for the trim, low for the response
vsettle settle 0 {vdd}
vsignal signal 0 dc 0.9 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* gain at f0
.include $ROOT/benches/f0.ctl
let gain = 10 ^ (peak_db / 20)
set gain = "$&gain"

* output noise from 100 Hz to 10 kHz, referred to the input by the gain at f0
* the integrated noise is in the last plot that noise makes
* ngspice runs no noise analysis on its KLU solver, which the sign-off
* options select, so this analysis goes back to Sparse 1.3
option sparse
alter vsettle dc=0
noise v(out) vsignal dec 50 100 10k
let output_uvrms = 1e6 * onoise_total
let input_mvrms = 1000 * onoise_total / $gain
echo "output_uvrms = $&output_uvrms"
echo "input_mvrms = $&input_mvrms"
.endc
.end
