* filter core

* plate is the input plate of C1, driven by the input switch. Every
* capacitor is a multiple of the 58 fF cap_mim_m3_1 unit (5.244 um square),
* bottom plate on the driven or grounded side.
.subckt core plate vx vout vref ib_gh ib_gl ib_sinh settle settle_gh
+ trim_gh_p trim_gh_n trim_gl_p trim_gl_n vdd vss

* C1, 52 units (3.0 pF)
xc1 vx plate sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=52 mult=52

* Cw, 3 units; G_L's vx coupling and wiring bring CT to about 3.3 pF
xcw vx vss sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=3 mult=3

* CL, 103 units (6.0 pF)
xcl vout vss sky130_fd_pr__cap_mim_m3_1 w=5.244 l=5.244 m=103 mult=103

* G_H: vref on +, vout on -, drives vx
* Its gate-side switches open on settle_gh, before every other switch, so
* that their gates freeze while vout still sits on its trimmed value.
xgh vref vout vx ib_gh settle trim_gh_p trim_gh_n vref vdd vss settle_gh ota_gh

* G_L: vx on + (att 101), vout on - (att 505), drives vout
xgl vx vout vout ib_gl settle trim_gl_p trim_gl_n vref vdd vss ota_gl

* sinh damping across vout
xsinh vout vref ib_sinh vdd vss sinh_gm
.ends core
