* production trim search at 27 C
* Every reading is a DC operating point with settle high, so each gate sits
* on its node as after a settle pulse. Raising gl_trim lowers vx against
* vout and raising gh_trim raises vout. Shell variables carry values across
* the operating points, because each op starts a plot of its own.
set corner_temp = $temp
option temp=27
let supply_level = @vdd[dc]
set supply = "$&supply_level"

* search gl_trim on vx against vout, both read through the same follower
* vout does not move with gl_trim, so one reading of it serves the search.
alter vprobe dc=0
op
let vout_reading = v(out)
set vout_reading = "$&vout_reading"
alter vprobe dc=$supply
foreach source vgl4 vgl3 vgl2 vgl1 vgl0
  alter $source dc=$supply
  op
  let reading = v(out) - $vout_reading
  if reading < 0
    alter $source dc=0
  end
end
alter vprobe dc=0

* search gh_trim on vout against vref, both read through the same follower
* vref does not move with gh_trim, so one reading of it serves the search.
alter vprobe_ref dc=$supply
op
let vref_reading = v(out)
set vref_reading = "$&vref_reading"
alter vprobe_ref dc=0
foreach source vgh4 vgh3 vgh2 vgh1 vgh0
  alter $source dc=$supply
  op
  let reading = v(out) - $vref_reading
  if reading > 0
    alter $source dc=0
  end
end

* keep the next code instead where it reads nearer zero
* Adding one clears the trailing ones and sets the lowest zero; taking it
* back sets the trailing zeros and clears the lowest one. At code 31 there
* is no next code.
op
let below = abs(v(out) - $vref_reading)
set below = "$&below"
let gh_code = (@vgh0[dc] + 2 * @vgh1[dc] + 4 * @vgh2[dc] + 8 * @vgh3[dc] + 16 * @vgh4[dc]) / $supply
if gh_code < 31
  set carry = 1
  foreach bit 0 1 2 3 4
    if $carry = 1
      let level = @vgh$bit[dc]
      if level > 0
        alter vgh$bit dc=0
      else
        alter vgh$bit dc=$supply
        set carry = 0
      end
    end
  end
  op
  let above = abs(v(out) - $vref_reading)
  if above >= $below
    set borrow = 1
    foreach bit 0 1 2 3 4
      if $borrow = 1
        let level = @vgh$bit[dc]
        if level > 0
          alter vgh$bit dc=0
          set borrow = 0
        else
          alter vgh$bit dc=$supply
        end
      end
    end
  end
end

* report the codes written
let gl_code = (@vgl0[dc] + 2 * @vgl1[dc] + 4 * @vgl2[dc] + 8 * @vgl3[dc] + 16 * @vgl4[dc]) / $supply
let gh_code = (@vgh0[dc] + 2 * @vgh1[dc] + 4 * @vgh2[dc] + 8 * @vgh3[dc] + 16 * @vgh4[dc]) / $supply
echo "gl_code = $&gl_code"
echo "gh_code = $&gh_code"
set gl = "$&gl_code"
set gh = "$&gh_code"
option temp=$corner_temp
