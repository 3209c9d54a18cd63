input selector on-resistance and leakage

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.9

* source impedance of the preamplifier
vsource source 0 0.9
rsource source vin 10k

* drive settle as a static level
vsettle settle 0 0

* hold the plate on its on-side node and step it by 5 mV
vplate plate_base 0 0.9
vstep plate plate_base 0
c1 plate vref 3p

xdut vin vref settle plate vdd 0 input_switch

.control
set num_threads=1
save v(vin) v(plate) v(vref) v(vdd) i(vstep) i(vsource) i(vref)
op
let supply = v(vdd)
set supply_level = "$&supply"

* settle low: plate on vin, reference gate off
alter vsettle dc = 0
foreach code 065 090 115
  let level = $code / 100
  alter vsource dc = $&level
  alter vplate dc = $&level
  dc vstep -5m 5m 5m
  let drop = v(vin) - v(plate)
  let ron = abs((drop[2] - drop[0]) / (i(vstep)[2] - i(vstep)[0]))
  let ron_kohm = ron / 1e3
  let leak_pa = abs(i(vref)[1]) * 1e12
  echo "ron_in_kohm_$code = $&ron_kohm"
  echo "leak_ref_pa_$code = $&leak_pa"
end

* settle high: plate on vref, input gate off
alter vsettle dc = $supply_level
alter vplate dc = 0.9
foreach code 065 090 115
  let level = $code / 100
  alter vsource dc = $&level
  dc vstep -5m 5m 5m
  let drop = v(vref) - v(plate)
  let ron = abs((drop[2] - drop[0]) / (i(vstep)[2] - i(vstep)[0]))
  let ron_kohm = ron / 1e3
  let leak_pa = abs(i(vsource)[1]) * 1e12
  echo "ron_ref_kohm_$code = $&ron_kohm"
  echo "leak_in_pa_$code = $&leak_pa"
end
.endc
.end
