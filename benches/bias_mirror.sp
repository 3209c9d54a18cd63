bias_mirror testbench

* supply, and the PTAT reference from its own source
vsupply vdd 0 {vdd}
vsource source 0 {vdd}
biref source iref i=20n*(temper+273.15)/300.15

* static code pins through 10k
vcode0 c0 0 0
vcode1 c1 0 0
vcode2 c2 0 {vdd}
rcode0 c0 fcode0 10k
rcode1 c1 fcode1 10k
rcode2 c2 fcode2 10k

* block pins held at 0.5 V
vgh gh 0 0.5
vgl gl 0 0.5
vsinh sinh 0 0.5
vbuf buf 0 0.5
vtrimgh trimgh 0 0.5
vtrimgl trimgl 0 0.5

xdut iref fcode0 fcode1 fcode2 gh gl sinh buf trimgh trimgl vdd 0 bias_mirror

.control
set num_threads=1
option gmin=1e-15

* outputs at code 4
op
let supply = v(vdd)
set vhigh = "$&supply"
let igh = i(vgh)
set igh = "$&igh"
let ib_gh_na = igh*1e9
let ib_gl_na = i(vgl)*1e9
let ib_sinh_na = i(vsinh)*1e9
let ib_buf_na = i(vbuf)*1e9
let ib_trimgl_na = i(vtrimgl)*1e9
let ib_trimgh_na = i(vtrimgh)*1e9
print ib_gh_na ib_gl_na ib_sinh_na ib_buf_na ib_trimgl_na ib_trimgh_na

* ratios to iref and to I_f
let ratio_code4 = igh/@biref[i]
let ratio_gl = i(vgl)/@biref[i]
let ratio_sinh = i(vsinh)/@biref[i]
let ratio_buf = i(vbuf)/@biref[i]
let ratio_trimgl = i(vtrimgl)/igh
let ratio_trimgh = i(vtrimgh)/igh
print ratio_code4 ratio_gl ratio_sinh ratio_buf ratio_trimgl ratio_trimgh

* supply current, own and total
let outputs = i(vgh) + i(vgl) + i(vsinh) + i(vbuf) + i(vtrimgh) + i(vtrimgl)
let idd_own_na = (-i(vsupply) - outputs)*1e9
let idd_na = -i(vsupply)*1e9
print idd_own_na idd_na

* headroom
let cascode_margin_v = v(xdut.pgate) - v(xdut.ngate)
let iref_pin_v = v(iref)
print cascode_margin_v iref_pin_v

* pin voltage from 0.3 V to 0.7 V
alter vgh dc = 0.3
op
let low = i(vgh)
set low = "$&low"
alter vgh dc = 0.7
op
let pin_sensitivity_pct = 100*($low - i(vgh))/$igh
print pin_sensitivity_pct
alter vgh dc = 0.5

* code 1
alter vcode0 dc = $vhigh
alter vcode2 dc = 0
op
let ratio_code1 = i(vgh)/@biref[i]/0.25
print ratio_code1

* code 7
alter vcode1 dc = $vhigh
alter vcode2 dc = $vhigh
op
let ratio_code7 = i(vgh)/@biref[i]/1.75
let cascode_margin_code7_v = v(xdut.pgate) - v(xdut.ngate)
print ratio_code7 cascode_margin_code7_v

* code 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
op
let ib_gh_code0_pa = i(vgh)*1e12
let outputs = i(vgh) + i(vgl) + i(vsinh) + i(vbuf) + i(vtrimgh) + i(vtrimgl)
let idd_own_code0_na = (-i(vsupply) - outputs)*1e9
print ib_gh_code0_pa idd_own_code0_na
.endc
.end
