Wake-up: envelope, b2 and b3 from power-down and after 5 and 20 ns low, vectors small

* Skip the plain Newton start of each operating point, as the states deck does.
.option noopiter

.control
set num_threads=1
shell rm -f wakeup_ac.txt wakeup.txt wakeup_settled.txt

* phasor of the state, printed against the settled envelope
echo "vdd_v $&supply_v" > wakeup_ac.txt
echo "drive_v $&drive_v" >> wakeup_ac.txt
ac lin 1 5.4e9 5.4e9
let ac_gain = abs(v(out_p) - v(out_n))
echo "ac_gain $&ac_gain" >> wakeup_ac.txt

* 16 points a carrier period from power-down; 20 gave the same settle times within
* 0.01 ns at tt_27 and ss_m40 for a fifth more time
tran 11.57407407p 175n 0 11.57407407p
let out_v = v(out_p) - v(out_n)

* second opinion on the cold start: the envelope from the peaks of each period,
* settled where the Tcl measure settles it
let half = v(supply)[0] / 2
let high = 0.9 * v(supply)[0]
meas tran en_rise when v(en)=$&half rise=1
meas tran en_leave when v(en)=$&high fall=1
let period = 1 / 5.4e9
let first = ceil(en_rise / period)
let count = floor(en_leave / period) - first
let peaks = vector(count)
let index = 0
while index < count
  let from = (first + index) * period
  let to = from + period
  meas tran top max out_v from=$&from to=$&to
  meas tran bottom min out_v from=$&from to=$&to
  let peaks[index] = (top - bottom) / 2
  let index = index + 1
end
let final = mean(peaks[count - 20, count - 1])
let outside = -1
let index = 0
while index < count
  if abs(peaks[index] - final) > 0.05 * final
    let outside = index
  end
  let index = index + 1
end
let peaks_ns = ((first + outside + 1) * period - en_rise) * 1e9
echo "peaks_ns $&peaks_ns" >> wakeup_ac.txt

* the record on the simulator's own time points, 16 a period where the step is not
* cut; linearize onto the 16-point grid would lose up to 1.9 % of the amplitude where
* the time points have left that grid after a breakpoint of en
let en_v = v(en)
let b2_v = v(xdut.b2)
let b3_v = v(xdut.b3)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt en_v out_v b2_v b3_v

* report the cost of each .tran
rusage totiter traniter tranpoints accept rejected trantime

* record the settled state with en high throughout, from the enabled operating point.
* It keeps the long record's step, so both read the same amplitude error (F30). After
* 12 ns the last 20 periods lie within 0.02 % of their mean at 40 ns at tt_27, ss_m40
* and ss_125, at 1.2 and 1.08 V.
alterparam en_low = 1
reset
tran 11.57407407p 12n 0 11.57407407p
let out_v = v(out_p) - v(out_n)
let b2_v = v(xdut.b2)
let b3_v = v(xdut.b3)
wrdata wakeup_settled.txt out_v b2_v b3_v
rusage totiter traniter tranpoints accept rejected trantime
.endc
.end
