Power-down: supply current with en low in each of the 16 control states

* Skip the plain Newton start of each operating point, as the states deck does.
.option noopiter

.control
set num_threads=1
alter ven dc = 0
set vdd_v = "$&supply_v"
shell rm -f powerdown.txt

foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $state % 2
  let bit1 = floor($state / 2) % 2
  let bit2 = floor($state / 4) % 2
  let bit3 = floor($state / 8) % 2
  set bits = "$&bit0 $&bit1 $&bit2 $&bit3"
  let level = bit0 * $vdd_v
  alter vb0 dc = $&level
  let level = bit1 * $vdd_v
  alter vb1 dc = $&level
  let level = bit2 * $vdd_v
  alter vb2sel dc = $&level
  let level = bit3 * $vdd_v
  alter vb3sel dc = $&level
  op
  let idd_ua = i(vammeter) * 1e6
  echo "$bits $&idd_ua" >> powerdown.txt
end
.endc
.end
