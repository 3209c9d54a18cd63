small-signal response at every fcode

.include $ROOT/benches/channel.inc

* settle high for the trim, low for the response
vsettle settle 0 {vdd}
vsignal signal 0 dc 0.9 ac 1

.control
set num_threads=1
.include $ROOT/benches/trim.ctl

* release the gates
alter vsettle dc=0

* step through codes 1 to 7 with the trim written at code 4
foreach code 1 2 3 4 5 6 7
  let level0 = ($code - 2 * floor($code / 2)) * $supply
  let level1 = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  let level2 = floor($code / 4) * $supply
  alter vfcode0 dc=$&level0
  alter vfcode1 dc=$&level1
  alter vfcode2 dc=$&level2
  ac dec 200 100 10k
  let gain_db = vdb(out)
  wrdata response_{$code}.txt gain_db

  * Each meas writes a vector named for the code, because meas prints its
  * result and the log then holds one figure per name. A failed meas leaves
  * the zero in place, and the run stops there.
  set low = low_code{$code}_hz
  set high = high_code{$code}_hz
  let peak_db = vecmax(gain_db)
  let edge_db = peak_db - 3
  let $low = 0
  let $high = 0
  meas ac $low when gain_db=edge_db rise=1
  meas ac $high when gain_db=edge_db fall=1
  if $low <= 0 | $high <= $low
    echo "response: no -3 dB points from 100 Hz to 10 kHz at fcode $code"
    quit 1
  end

  * f0 as the geometric mean of the -3 dB points
  let f0_hz = sqrt($low * $high)
  echo "f0_code{$code}_hz = $&f0_hz"
  echo "gain_code{$code}_db = $&peak_db"
end
.endc
.end
