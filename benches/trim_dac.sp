trim_dac testbench

.param scale=0.451

* supply, and the full-scale current from its own source
vsupply vdd 0 {vdd}
vsource source 0 {vdd}
bbias source ibias i=scale*20n*(temper+273.15)/300.15

* code sweep decoded to five static bits through 10k
vcode code 0 0
bb0 c0 0 v={vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
bb1 c1 0 v={vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
bb2 c2 0 v={vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
bb3 c3 0 v={vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
bb4 c4 0 v={vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
rb0 c0 b0 10k
rb1 c1 b1 10k
rb2 c2 b2 10k
rb3 c3 b3 10k
rb4 c4 b4 10k

* OTA diode nodes 0.55 V below the supply
voutp vdd outp 0.55
voutn vdd outn 0.55

xdut ibias b0 b1 b2 b3 b4 outp outn vdd 0 trim_dac

.control
set num_threads=1
option gmin=1e-15

* full scale of G_L (9 nA)
dc vcode 0 31 1
let ibias = @bbias[i]
let diff = i(voutp) - i(voutn)
let total = i(voutp) + i(voutn)
let lsb = (diff[31] - diff[0])/31
let step = diff[1,31] - diff[0,30]
let dnl = step/lsb - 1
let gl_code0_na = diff[0]*1e9
let gl_code16_na = diff[16]*1e9
let gl_code31_na = diff[31]*1e9
let gl_code16_lsb = diff[16]/lsb
let gl_dnl_max_lsb = vecmax(abs(dnl))
let gl_step_min_lsb = vecmin(step)/lsb
let gl_fullscale_ratio = total[16]/ibias
print gl_code0_na gl_code16_na gl_code31_na gl_code16_lsb
print gl_dnl_max_lsb gl_step_min_lsb gl_fullscale_ratio

* full scale of G_H (3.6 nA)
alterparam scale=0.18
reset
dc vcode 0 31 1
let ibias = @bbias[i]
let diff = i(voutp) - i(voutn)
let total = i(voutp) + i(voutn)
let lsb = (diff[31] - diff[0])/31
let step = diff[1,31] - diff[0,30]
let dnl = step/lsb - 1
let gh_code0_na = diff[0]*1e9
let gh_code16_na = diff[16]*1e9
let gh_code31_na = diff[31]*1e9
let gh_code16_lsb = diff[16]/lsb
let gh_dnl_max_lsb = vecmax(abs(dnl))
let gh_step_min_lsb = vecmin(step)/lsb
let gh_fullscale_ratio = total[16]/ibias
print gh_code0_na gh_code16_na gh_code31_na gh_code16_lsb
print gh_dnl_max_lsb gh_step_min_lsb gh_fullscale_ratio

* G_L full scale with the diode nodes 0.7 V below the supply
alterparam scale=0.451
reset
alter voutp dc=0.7
alter voutn dc=0.7
dc vcode 0 31 1
let ibias = @bbias[i]
let diff = i(voutp) - i(voutn)
let total = i(voutp) + i(voutn)
let lsb = (diff[31] - diff[0])/31
let step = diff[1,31] - diff[0,30]
let dnl = step/lsb - 1
let low_dnl_max_lsb = vecmax(abs(dnl))
let low_fullscale_ratio = total[16]/ibias
let low_tail4_v = v(xdut.tail4)[31]
print low_dnl_max_lsb low_fullscale_ratio low_tail4_v
.endc
.end
