buffer testbench

* supply, bias current from its own source, and vref
vsupply vdd 0 {vdd}
vsource source 0 {vdd}
bbias source ibias i=20n*(temper+273.15)/300.15
vvref vref 0 0.9

* vout and vx through 10k, probe and probe_ref through 10k
vsig sig 0 dc 0.9 ac 1 sin(0.9 0.14 1k)
rsig sig vout 10k
vvx sigx 0 0.95
rvx sigx vx 10k
vprobe pin 0 0
rprobe pin probe 10k
vprobe_ref pin_ref 0 0
rprobe_ref pin_ref probe_ref 10k

* next channel's 3 pF inputs to vref
xcout out vref sky130_fd_pr__cap_mim_m3_1 w=38 l=38 mult=1
xcref outref vref sky130_fd_pr__cap_mim_m3_1 w=38 l=38 mult=1

xdut vout vx probe probe_ref ibias out outref vref vdd 0 buffer

.control
set num_threads=1
option gmin=1e-15

* offset at vout = vref
op
let supply = v(vdd)
set vhigh = "$&supply"
let offset_mv = (v(out) - v(outref))*1000
let out_v = v(out)
let outref_v = v(outref)
print offset_mv out_v outref_v

* gain and input capacitance at 1 kHz
ac lin 1 1k 1k
let gain = mag(v(out))/mag(v(vout))
let cin_ff = imag(-i(vsig))/(2*pi*1e3*mag(v(vout)))*1e15
print gain cin_ff

* swing: out over vout = 0.9 V +/- 0.15 V, and the least slope there
dc vsig 0.75 1.05 0.01
let slope = deriv(v(out))
let out_min_v = v(out)[0]
let out_max_v = v(out)[30]
let slope_min = vecmin(slope)
print out_min_v out_max_v slope_min

* distortion and supply current over four periods of a 0.28 Vpp tone
tran 1u 6m 2m
linearize v(out) i(vsupply)
let x = v(out) - mean(v(out))
let w = 2*pi*1e3*time
let h1 = sqrt(mean(x*cos(w))^2 + mean(x*sin(w))^2)
let h2 = sqrt(mean(x*cos(2*w))^2 + mean(x*sin(2*w))^2)
let h3 = sqrt(mean(x*cos(3*w))^2 + mean(x*sin(3*w))^2)
let h4 = sqrt(mean(x*cos(4*w))^2 + mean(x*sin(4*w))^2)
let h5 = sqrt(mean(x*cos(5*w))^2 + mean(x*sin(5*w))^2)
let thd_pct = 100*sqrt(h2^2 + h3^2 + h4^2 + h5^2)/h1
let hd2_pct = 100*h2/h1
let out_vpp = 4*h1
let idd_na = -mean(i(vsupply))*1e9
print thd_pct hd2_pct out_vpp idd_na

* probe high selects vx, vout leakage then
alter vprobe dc = $vhigh
op
let probe_out_mv = (v(out) - v(outref))*1000
let vout_leak_fa = i(vsig)*1e15
print probe_out_mv vout_leak_fa

* probe_ref high selects vref whatever probe is, so out - outref is the
* mismatch of the two followers and must not move with vout
alter vprobe_ref dc = $vhigh
op
let ref_out_mv = (v(out) - v(outref))*1000
set ref_out_mv = "$&ref_out_mv"
alter vprobe dc = 0
op
let ref_probe_low_uv = ((v(out) - v(outref))*1000 - ($ref_out_mv))*1000
set ref_probe_low_uv = "$&ref_probe_low_uv"
alter vsig dc = 1.05
op
let ref_vout_high_uv = ((v(out) - v(outref))*1000 - ($ref_out_mv))*1000
echo "ref_out_mv = $ref_out_mv"
echo "ref_probe_low_uv = $ref_probe_low_uv"
echo "ref_vout_high_uv = $&ref_vout_high_uv"
.endc
.end
