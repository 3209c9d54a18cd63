pseudo-resistor stack of three units

* gmin below the stack's own conductance, so that the reading is the stack's
.option gmin=1e-15

* stack of three units from 0.9 V
vlow low 0 0.9
vhigh high 0 0.9 ac 1
x1 high n1 pseudo_res
x2 n1 n2 pseudo_res
x3 n2 low pseudo_res

.control
set num_threads=1

* bias 10 mV and 50 mV per unit, both polarities, and keep the lower figure
* The operating point of a 1e15 ohm chain ends in a transient op, whose source
* current still holds charging current, so the resistance is read from a 1 uHz ac run.
foreach vunit 0.01 0.05
  let rmin = 1e30
  foreach sign 1 -1
    let vstack = 3 * $vunit * $sign
    alter vhigh dc = 0.9 + vstack
    ac lin 1 1u 1u
    let r = 1 / real(-i(vhigh))
    if r < rmin
      let rmin = r
    end
  end
  if $vunit = 0.01
    echo r_stack_10mv = $&rmin
  else
    echo r_stack_50mv = $&rmin
  end
end
.endc
.end
