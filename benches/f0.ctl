* centre and -3 dB points with the gates released
* For a second-order bandpass f0 is the geometric mean of the -3 dB points.
* The operating point with the gates released runs on Sparse 1.3 at a gmin
* of 2e-13 S, and the benches' settings come back after it. At 1e-13 S KLU
* missed it in one ss_cold mismatch sample and Sparse 1.3 in four others.
alter vsettle dc=0
option sparse gmin=2e-13
ac dec 200 100 10k
option klu gmin=1e-13
let gain_db = vdb(out)
meas ac peak_db max gain_db
let edge_db = peak_db - 3
meas ac low_hz when gain_db=edge_db rise=1
meas ac high_hz when gain_db=edge_db fall=1
let f0_hz = sqrt(low_hz * high_hz)
echo "f0_hz = $&f0_hz"
echo "gain_db = $&peak_db"
set f0 = "$&f0_hz"

* settle high again, so that a later transient starts from the reset gates
alter vsettle dc=$supply
