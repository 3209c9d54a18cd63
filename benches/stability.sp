loop gain of the G_L follower

* G_L, its trim DAC, the sinh element and CL as in the core, with vx held
* at vref. The loop is broken at G_L's vout input: DC closes through lbreak,
* the test signal enters through cbreak.

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.9
biref vdd iref i = 20n * (temper + 273.15) / 300.15
vfcode0 fcode0 0 0
vfcode1 fcode1 0 0
vfcode2 fcode2 0 {vdd}
vsettle settle 0 0

* bias for the blocks of the loop; the other outputs into their diode level
xbias iref fcode0 fcode1 fcode2 ib_gh ib_gl ib_sinh ib_buffer ib_trim_gh ib_trim_gl
+ vdd vss bias_mirror
vib_gh ib_gh 0 0.5
vib_buffer ib_buffer 0 0.5
vib_trim_gh ib_trim_gh 0 0.5

* G_L follower with its trim at mid-scale
vx vx 0 0.9
xgl vx feedback vout ib_gl settle trim_p trim_n vref vdd vss ota_gl
xtrim ib_trim_gl 0 0 0 0 vdd trim_p trim_n vdd vss trim_dac
xsinh vout vref ib_sinh vdd vss sinh_gm
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=103 mult=103
cwire vout vss 20f

* loop break
lbreak vout feedback 1e15
cbreak feedback test 1
vtest test 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 1m 100k

* loop gain -v(vout)/v(feedback) starts near 180 degrees of phase in
* v(vout)/v(feedback), so that phase at unity gain is the margin
let ratio = v(vout) / v(feedback)
let loop_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
if phase_deg[0] < 0
  let phase_deg = phase_deg + 360
end
meas ac dc_loop_db find loop_db at=1m
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_margin_deg find phase_deg when loop_db=0 fall=1
echo "loop_dc_db = $&dc_loop_db"
echo "unity_hz = $&unity_hz"
echo "phase_margin_deg = $&phase_margin_deg"

* the crossover lies below the band, where gmin shunts the gate stacks, so
* report how far the loop gain stays below one from 100 Hz to 10 kHz
meas ac inband_loop_db max loop_db from=100 to=10k
echo "inband_loop_db = $&inband_loop_db"
.endc
.end
