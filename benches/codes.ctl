* write the trim codes kept in gl and gh, after a reset reloads the circuit
foreach bit 0 1 2 3 4
  let level = (floor($gl / 2^$bit) - 2 * floor($gl / 2^($bit + 1))) * $supply
  alter vgl$bit dc=$&level
  let level = (floor($gh / 2^$bit) - 2 * floor($gh / 2^($bit + 1))) * $supply
  alter vgh$bit dc=$&level
end
