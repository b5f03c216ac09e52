Trim: the large and small states of I and Q at each of the 16 trim codes

* Skip the plain Newton start of each operating point, as the states deck does. Each
* .ac finds its own operating point, so no .op is run.
.option noopiter

.control
set num_threads=1
set vdd_v = "$&supply_v"
shell rm -f trim.txt

* per code: both vectors large and both small, each with b0 low and high; flipping
* b0 flips I alone, so the two states give I and Q apart
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $code % 2
  let level = bit * $vdd_v
  alter vt0 dc = $&level
  let bit = floor($code / 2) % 2
  let level = bit * $vdd_v
  alter vt1 dc = $&level
  let bit = floor($code / 4) % 2
  let level = bit * $vdd_v
  alter vt2 dc = $&level
  let bit = floor($code / 8) % 2
  let level = bit * $vdd_v
  alter vt3 dc = $&level
  foreach state 12 13 0 1
    let bit0 = $state % 2
    let bit2 = floor($state / 4) % 2
    let bit3 = floor($state / 8) % 2
    set bits = "$&bit0 0 $&bit2 $&bit3"
    let level = bit0 * $vdd_v
    alter vb0 dc = $&level
    let level = bit2 * $vdd_v
    alter vb2sel dc = $&level
    let level = bit3 * $vdd_v
    alter vb3sel dc = $&level
    ac lin 1 5.4e9 5.4e9
    let out = v(out_p) - v(out_n)
    let out_re = real(out)
    let out_im = imag(out)
    echo "$code $bits $&out_re $&out_im" >> trim.txt
  end
end
.endc
.end
