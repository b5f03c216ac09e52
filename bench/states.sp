States: the 16 control states of the modulator at 5.4 GHz, the first repeated last

* Skip the plain Newton start of each operating point: it never converges on the block
* and costs a third of the run before gmin stepping takes over. Each .ac keeps its own
* operating point as a plot, which gives the supply without a second solve.
.option noopiter keepopinfo

.control
set num_threads=1
set vdd_v = "$&supply_v"
shell rm -f states.txt

* set each state with alter, without reset, then 5.4 GHz and its operating point
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0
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
  ac lin 1 5.4e9 5.4e9
  let out = v(out_p) - v(out_n)
  let out_re = real(out)
  let out_im = imag(out)
  let in_re = real(v(in_ip))
  let in_im = imag(v(in_ip))
  set phasors = "$&out_re $&out_im $&in_re $&in_im"
  setplot previous
  let supply_ma = i(vammeter) * 1e3
  echo "$bits $phasors $&supply_ma" >> states.txt
end
.endc
.end
