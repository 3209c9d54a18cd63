* centre and -3 dB points with the gates released
* For a second-order bandpass f0 is the geometric mean of the -3 dB points.
* Sparse 1.3 for the operating point with the gates released; KLU missed
* it in one ss_cold mismatch sample
alter vsettle dc=0
option sparse
ac dec 200 100 10k
option klu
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
