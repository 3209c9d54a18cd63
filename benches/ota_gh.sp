ota_gh block bench

* supply, references and PTAT bias at code 4
vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 0.9
vinn inn 0 0.9
vvref vref 0 0.9
bbias vdd ibias i = 20n * (temper + 273.15) / 300.15
vsettle settle 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)

* output held at vref, trim sinks off
vout out 0 0.9
itrimp trimp 0 0
itrimn trimn 0 0

x1 inp inn out ibias settle trimp trimn vref vdd vss settle ota_gh

* start the open-switch operating point with every floating node at vref
.nodeset v(x1.gp)=0.9 v(x1.gn)=0.9 v(x1.rp1)=0.9 v(x1.rn1)=0.9 v(x1.holdp)=0.9 v(x1.holdn)=0.9
+ v(x1.xrp1.mid)=0.9 v(x1.xrn1.mid)=0.9 v(x1.xrp2.mid)=0.9 v(x1.xrn2.mid)=0.9 v(x1.xsp.mid)=0.9 v(x1.xsn.mid)=0.9

.control
set num_threads=1
let supply_level = @vdd[dc]
set supply = "$&supply_level"
let vlow = 0.62
let vhigh = 1.18

* operating point with the gates held by the settle switches
op
let idd_na = -i(vdd) * 1e9
let iout0 = i(vout)
set iout0 = "$&iout0"
let vsd_mop = v(vdd) - v(x1.sp)
let vds_mmn = v(x1.sn)
let vds_pair = v(trimp) - v(x1.tail)
echo idd_na = $&idd_na
echo vsd_mop = $&vsd_mop
echo vds_mmn = $&vds_mmn
echo vds_pair = $&vds_pair

* sink 1 nA from each diode node
alter itrimp dc = 1n
op
let trimp_na_per_na = (i(vout) - $iout0) * 1e9
set trimp_na_per_na = "$&trimp_na_per_na"
alter itrimp dc = 0
alter itrimn dc = 1n
op
let trimn_na_per_na = (i(vout) - $iout0) * 1e9
set trimn_na_per_na = "$&trimn_na_per_na"
alter itrimn dc = 0
echo trimp_na_per_na = $trimp_na_per_na
echo trimn_na_per_na = $trimn_na_per_na

* output conductance at the swing ends, 20 mV steps
set go_names = ( go_low_ns go_high_ns )
set index = 1
foreach vend $&vlow $&vhigh
  alter vout dc = $vend - 0.01
  op
  let ifirst = i(vout)
  set ifirst = "$&ifirst"
  alter vout dc = $vend + 0.01
  op
  let go = abs(i(vout) - $ifirst) / 0.02 * 1e9
  echo $go_names[$index] = $&go
  set index = 2
end
alter vout dc = 0.9

* ngspice reaches the lone OTA's operating point with the switches open
* only through its transient fallback, which leaves the gates off their DC
* values. The small-signal figures below are taken around it, and the gate
* voltages are read after the 20 ms transient instead.
alter vsettle pwl = [ 0 0 1 0 ]

* effective transconductances, gate gain and attenuator corner
foreach side 1 2
  if $side = 1
    alter vinp ac = 1
    alter vinn ac = 0
  else
    alter vinp ac = 0
    alter vinn ac = 1
  end
  ac dec 10 1e-9 1e4
  let ymag = abs(i(vout))
  if $side = 1
    let gate = abs(v(x1.gp))
  else
    let gate = abs(v(x1.gn))
  end
  let top = length(ymag) - 1
  let i1k = top - 10
  let y1k = ymag[i1k]
  let gdc = gate[0]
  let att = 1 / gate[i1k]
  let gm_us = y1k / gate[i1k] * 1e6
  let g_ns = y1k * 1e9
  * walk down from 1 kHz to where the gain has risen by 3 dB
  let target = sqrt(2) * y1k
  let k = i1k
  while k > 0
    if ymag[k - 1] > target
      break
    end
    let k = k - 1
  end
  let fa = frequency[k - 1]
  let fb = frequency[k]
  let ya = ymag[k - 1]
  let yb = ymag[k]
  let fc = real(fb * exp(ln(fa / fb) * (target - yb) / (ya - yb)))
  if $side = 1
    set gm_pair = "$&gm_us"
    echo ghp_ns = $&g_ns
    echo gm_us = $&gm_us
    echo att_p = $&att
    echo dc_gain_p = $&gdc
    echo corner_p_hz = $&fc
  else
    echo gh_ns = $&g_ns
    echo gm_n_us = $&gm_us
    echo att_n = $&att
    echo dc_gain_n = $&gdc
    echo corner_n_hz = $&fc
  end
end

* release settle after 1 ms and hold for 20 ms
alter vsettle pwl = [ 0 $supply 1m $supply 1.01m 0 ]
tran 10u 21m
meas tran supply_avg avg i(vdd) from=11m to=21m
meas tran gate_p_end find v(x1.gp) at=21m
meas tran gate_n_end find v(x1.gn) at=21m
meas tran out_end find i(vout) at=21m
let idd_tran_na = -supply_avg * 1e9
let settle_step_mv = (gate_p_end - gate_n_end) * 1e3
let vgp_err_mv = (gate_p_end - 0.9) * 1e3
let vgn_err_mv = (gate_n_end - 0.9) * 1e3
echo vgp_err_mv = $&vgp_err_mv
echo vgn_err_mv = $&vgn_err_mv
let offset_mv = out_end / ($gm_pair * 1e-6) * 1e3
echo idd_tran_na = $&idd_tran_na
echo settle_step_mv = $&settle_step_mv
echo offset_mv = $&offset_mv

.endc
.end
