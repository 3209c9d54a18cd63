sinh transconductor dc sweep

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.9
vbias bias_supply 0 {vdd}

* feed a PTAT bias, 20 nA at 27 C
bbias bias_supply ibias i = 20n * (temper + 273.15) / 300.15

* carry the thermal voltage into the fit
bthermal thermal 0 v = 8.617333e-5 * (temper + 273.15)
rthermal thermal 0 1meg

* hold the output with a source
vout vout 0 0.9

xdut vout vref ibias vdd 0 sinh_gm

.control
set num_threads=1
save v(vout) i(vout) i(vdd) i(vref) v(vref) v(vdd) v(thermal) v(xdut.vn) v(xdut.vp)

* sweep vout over vref +/- 150 mV
dc vout 0.75 1.05 0.5m
let ut = v(thermal)[0]
let isinh = -i(vout)
let conductance = deriv(isinh)

* find the centre and the small-signal IbN
meas dc centre_v when isinh=0
meas dc vref_v find v(vref) at=0.9
meas dc gcentre find conductance when isinh=0
let centre_mv = (centre_v - vref_v) * 1e3
let ibn_na = gcentre * ut * 1e9
let ibn_ratio = ibn_na * 125 / (20 * (ut / 8.617333e-5) / 300.15)

* take each source slope from 60 mV to 140 mV, where one device dominates
meas dc i_n_far find isinh at=0.76
meas dc i_n_near find isinh at=0.84
meas dc i_p_near find isinh at=0.96
meas dc i_p_far find isinh at=1.04
let slope_n = ln(i_n_far / i_n_near) / (0.08 / ut)
let slope_p = ln(i_p_far / i_p_near) / (0.08 / ut)

* compare with IbN sinh(dv/UT) at 100 mV
meas dc i_plus find isinh at=1.0
meas dc i_minus find isinh at=0.8
let ratio_pos = i_plus / (gcentre * ut * sinh(0.1 / ut))
let ratio_neg = i_minus / (gcentre * ut * sinh(-0.1 / ut))
let ratio_asymmetry = ratio_pos - ratio_neg

* read the bias nodes and the vref current at vout = vref
meas dc vp_v find v(xdut.vp) at=0.9
meas dc vn_v find v(xdut.vn) at=0.9
meas dc vdd_v find v(vdd) at=0.9
meas dc iref_a find i(vref) at=0.9
let vn_headroom_v = vdd_v - vn_v
let iref_na = iref_a * 1e9

print ibn_na
print ibn_ratio
print centre_mv
print slope_n
print slope_p
print ratio_pos
print ratio_neg
print ratio_asymmetry
print vp_v
print vn_v
print vn_headroom_v
print iref_na

* average the supply current at vout = vref
tran 10u 2m
meas tran idd_a avg i(vdd) from=1m to=2m
let idd_na = -idd_a * 1e9

print idd_na
.endc
.end
