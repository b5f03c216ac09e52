Core sweep: six states at each of the sixteen ladder levels of b2 and b3

* Skip the plain Newton start of each operating point: it never converges on the core
* and costs a third of the run before gmin stepping takes over.
.option noopiter

.control
set num_threads=1
op
let vdd_now = v(supply)
set vdd_v = "$&vdd_now"
shell rm -f core_sweep.txt

* per level: large and small I with b0 both ways, and Q with b1 both ways
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $vdd_v * (5/24 + ($code - 7.5)/60)
  alter vb2 dc = $&level
  alter vb3 dc = $&level
  foreach state 12 13 14 0 1 2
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
    ac lin 1 5.4e9 5.4e9
    let out = v(out_p) - v(out_n)
    let out_re = real(out)
    let out_im = imag(out)
    echo "$code $bits $&out_re $&out_im" >> core_sweep.txt
  end
end
.endc
.end
