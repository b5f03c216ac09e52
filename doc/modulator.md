# Modulator

The cell `modulator` is the whole block: `modulator_core` (both OTAs, both switch quads,
the summing TIA, the bias reference and the two level drivers), the trim ladder and two
class-AB buffers. The ladder's tap, chosen by t3 to t0, feeds both buffers. Buffer I
drives b2 and buffer Q drives b3, and the reference's buf_i and buf_q sinks bias them.
vref comes from the same ladder, so the steering replicas and their small level track
each other. The block is proved on its schematic (netlist/modulator.spice) and is listed
in signoff/modulator.toml with `layout = ""` until it is drawn.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | input | 1 enables the block, 0 is power-down |
| b0 | input | I polarity: 0 routes I+ to sum_p, 1 routes I- to sum_p |
| b1 | input | Q polarity, as b0 for the Q quad |
| b2_sel | input | I magnitude: 1 large, 0 small |
| b3_sel | input | Q magnitude: 1 large, 0 small |
| t0, t1, t2, t3 | input | trim code of the small level, t3 is the MSB |
| in_ip, in_in | input | I+ and I- vectors at 5.4 GHz, AC-coupled inside the OTA |
| in_qp, in_qn | input | Q+ and Q- vectors, 90 degrees behind I |
| out_p, out_n | output | differential output into 100 ohm |

Every digital input is a 1.2 V CMOS level. Benches probe b2, b3 and vref as v(xdut.b2),
v(xdut.b3) and v(xdut.vref), and i_p, i_n, q_p, q_n, sum_p and sum_n inside the core as
v(xdut.xcore.i_p) and so on.

## Benches

bench/modulator.tcl holds the four benches of the block. Each is a signoff `command`
bench that writes its deck from a control file and bench/modulator_drive.sp, which
drives in_ip and in_qp through 50 ohm with Q 90 degrees behind I, terminates in_in and
in_qn in 50 ohm, loads the outputs with 100 ohm and sets the trim code of its corner from
trim/codes.csv. Every mismatch sample takes the tt_27 code (review D2).

| Bench | Runs | Prints |
|---|---|---|
| states | .ac at 5.4 GHz of the 16 states in one deck, set with alter and no reset, the first state repeated last | supply_ma, ratio, ratio_i, ratio_q, evm_8psk_pct, evm_16qam_pct, gain_db, need_8psk, need_16psk, repeat_pct |
| trim | .ac of both vectors large and both small, each with b0 low and high, at each of the 16 codes | trim_code, trim_margin, code_drift, ratio_range, and each code's ratio and larger EVM |
| wakeup | .ac, a .tran of 175 ns at 16 points a carrier period from power-down with both vectors small, en low for 5 ns at 58 ns and for 20 ns at 109 ns, and a .tran of 12 ns at the same step from the enabled operating point | settle_ns, wake_ns, rewake_ns, control_settle_ns, b2_v, b3_v, the settled envelope and its spread and drift, the gap to the .ac phasor |
| powerdown | .op with en low in each of the 16 states | idd_ua, listed in the bench's as_printed (review M1) |

The states bench measures with bench/evm.tcl, the same code that measured the core
alone. gain_db takes the states with both vectors large, the worst quadrant, with only
in_ip and in_qp driven (review S2). Neither the states nor the trim deck runs a .op,
because each .ac finds its own operating point and a .op before it doubled the run. The
states deck sets keepopinfo, so each .ac leaves its operating point as a plot, and reads
the supply current there.

settle_ns is the latest of the three enables at which the output envelope is within 5 %
of its final value for good, and control_settle_ns the latest at which b2 and b3 are both
within 1 % of theirs. wake_ns and rewake_ns split the first from the two restarts for the
wake-up table's 40 ns. The final value is the settled one (review C2): the deck's second
.tran starts from the enabled operating point (en_low = 1 with alterparam and reset) and
runs 12 ns, and the mean of its last 20 periods is the settled envelope, b2 and b3. Each
period's amplitude is a least-squares fit of an offset, a cosine and a sine at the
carrier to the simulator's own time points in that period, not a DFT of a linearized
record: after each breakpoint of en ngspice's time points leave the 16-point grid, and
linear interpolation back onto it loses up to 1 - cos(pi/16), 1.9 %, of the amplitude. Each
segment's own final value, from its last periods, must lie within 1 % of that settled
value; a segment that misses it, or a settled record whose last periods spread by more
than 1 % (or whose b2 and b3 drift by more than 0.2 %), counts every affected segment as
its whole length, a figure that says the bench could not decide, and the reason goes to
stderr. Only a missing or unreadable record stops the run. The .ac phasor of the same
state is printed as wake_ac_gap_pct and no longer judged: the .tran envelope lies 1.5 to
1.9 % under it at every corner. With both vectors small the envelope depends on b2 and b3
(review S3), so the bench holds b2_sel and b3_sel low.

## Trim codes

`make trim` runs the trim bench at every corner on the current netlists and writes
trim/codes.csv. From the four states of a code, half the difference of the two b0 states
is the I vector and half their sum the Q vector, and the 16 states built from them give
both EVMs with the states bench's measure. The search takes, among the codes whose ratio
is at least 2.6, the one with the least of the larger EVM, and of two equal ones the one
with the larger ratio. The trim bench repeats the search, so code_drift shows a file that
no longer matches the netlists, and trim_margin counts the codes to the nearer end of the
range.

`make trim` also writes trim/codes.md, the same table with the bits t3 to t0, for the
datasheet. Codes of trim/codes.csv, from `make trim` on the schematics on 24 December 2026:

| Corner | Code | Ratio | 8-PSK EVM | 16-QAM EVM |
|---|---|---|---|---|
| tt_27 | 7 | 2.686 | 3.63 % | 3.47 % |
| tt_m40 | 7 | 2.685 | 3.61 % | 3.48 % |
| tt_125 | 7 | 2.687 | 3.65 % | 3.45 % |
| ff_m40 | 7 | 2.688 | 3.65 % | 3.45 % |
| ff_125 | 8 | 2.673 | 3.48 % | 3.62 % |
| ss_m40 | 7 | 2.682 | 3.58 % | 3.52 % |
| ss_125 | 7 | 2.685 | 3.62 % | 3.48 % |

The trim range spans 2.81 to 2.54 at tt_27 in steps of 0.66 to 0.77 % of ratio (0.55 %
at ff_125 to 0.85 % at ss_m40), inside the 1.1 % of the EVM budget, and reaches at most
2.82 at any corner, so psk16_coverage (a
stretch row against 5.03) is far off. The superposed figures of the chosen code agree
with the states bench's 16 measured states within 0.03 points of EVM and 0.001 of ratio
at tt_27 (3.63 % and 3.47 % against 3.60 % and 3.48 %).

## Figures

From the two-core CI run of 24 December 2026 on a clean clone of commit e89634f, on the
schematics (signoff run, whose spec/values.csv holds every figure).

| Row | Limit | tt_27 | tt_m40 | tt_125 | ff_m40 | ff_125 | ss_m40 | ss_125 |
|---|---|---|---|---|---|---|---|---|
| supply_current, mA | 12 | 8.94 | 8.56 | 9.61 | 9.54 | 10.73 | 7.64 | 8.68 |
| vector_ratio | 2.6 | 2.685 | 2.684 | 2.686 | 2.687 | 2.672 | 2.681 | 2.684 |
| evm_8psk, % | 5 | 3.60 | 3.59 | 3.61 | 3.63 | 3.44 | 3.56 | 3.59 |
| evm_16qam, % | 5 | 3.48 | 3.49 | 3.47 | 3.46 | 3.64 | 3.53 | 3.49 |
| gain, dB | -12 | -5.74 | -5.23 | -7.55 | -4.50 | -6.89 | -5.69 | -8.06 |
| wake_up, ns | 50 | 23.1 | 23.5 | 22.4 | 19.5 | 18.0 | 29.1 | 27.4 |
| control_settling, ns | 30 | 17.3 | 15.6 | 19.8 | 13.9 | 16.0 | 19.7 | 23.5 |
| power_down_current, uA | 5 | 0.022 | 0.005 | 1.03 | 0.022 | 3.71 | 0.001 | 0.31 |
| trim_margin, codes | 1 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| trim_current, codes | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| psk16_coverage (stretch) | 5.03 | 2.81 | 2.82 | 2.80 | 2.82 | 2.80 | 2.82 | 2.80 |

Over the 40 mismatch samples at tt_27 the 8-PSK EVM reaches 4.02 % and the 16-QAM EVM
3.74 %, against 5 %. The ratio spreads by 0.39 % sigma (2.645 to 2.695), inside the
0.4 % of the EVM budget with the buffers' offsets included. The supply spreads by
0.188 mA sigma against the own row's 0.16 mA (F24), which stays open.

The wake-up figures were run again with the measure of review C2, `signoff sim
signoff/modulator.toml wakeup --samples 0 -j 4` on a copy of the working tree of 24
December 2026, and read the same as in the CI run above to the table's 0.1 ns: the cold wake at
most 29.1 ns (ss_m40), the restarts at most 26.3 ns (ss_m40, after 20 ns low), and every
segment's final envelope within 0.88 % of the settled envelope (the cold segment at ss_m40
and 1.08 V; within 0.30 % at the seven corners at 1.2 V, read with the measure's own
procedures from the same run folders). The .tran envelope lies 1.5 to 1.9 % under the
.ac phasor of the same state, printed as wake_ac_gap_pct (F30).

The first form of the measure linearized both records onto the 16-point grid, as the
827cf0c bench did. Held to the settled envelope, every restart segment then ended 1.05 to
1.93 % low and read its whole length, 45.96 ns, at every corner. Fitting the same tt_27
run on ngspice's own time points (a rerun of the deck that wrote every node) put the
restart 0.17 % below the settled envelope at its end where the linearized record read
1.3 %, and the loss of linear interpolation half a step off a 16-point grid is 1.9 %, the
largest shortfall seen; so the record, not the block, was short.

At 1.08 V the envelope wakes in 36.5 ns at ss_m40 (cold segment), but b2 and b3 take
32.1 ns there against 30 ns, because the buffers start more slowly at low supply (F26).
control_settling_low_supply is an own row on the same runs and is open in
signoff/pending. b2 and b3 settle after a restart in at most 23.5 ns at 1.2 V.

Against the plan's wake-up table, at the worst of the seven corners:

| Event | Plan | Block |
|---|---|---|
| reference started (bias bench) | 5 ns | 4.32 ns (ss_m40) |
| tail lines within 1 % (bias bench) | 15 ns | 13.9 ns (ss_m40) |
| vcm and vquad within 1 % (levels bench) | 25 ns | 26.9 ns (ss_125, open, F20) |
| b2 and b3 within 1 % | 30 ns | 23.5 ns (ss_125) |
| output envelope within 5 % | 40 ns | 29.1 ns (ss_m40) |
| specification | 50 ns | |

The envelope settles 11 ns inside the table at every corner, although vquad is 1.9 ns
late at ss_125, because with both vectors small a level 1 % off moves the envelope by
well under 5 %.

## Low supply and crossings

Outside CI, on 24 December 2026, the states, trim and powerdown benches ran at ss_m40
and ff_125 at 1.08 V (`signoff sim ... --corner ss_m40,ff_125 --at vdd=1.08 --samples
0`) and all four benches at the crossings of passives against transistors (`make
crossings`, plain ngspice, at the code of the transistor corner).

| Case | Supply | Ratio | 8-PSK EVM | 16-QAM EVM | Gain | Power-down | Trim pick |
|---|---|---|---|---|---|---|---|
| ss_m40 at 1.08 V | 6.04 mA | 2.679 | 3.54 % | 3.56 % | -9.05 dB | 0.0008 uA | 7, as recorded |
| ff_125 at 1.08 V | 9.75 mA | 2.669 | 3.41 % | 3.68 % | -8.29 dB | 3.54 uA | 7, one below the 1.2 V code |
| mos_ss, rppd and cap_cmim bcs, -40 C | 9.06 mA | 2.682 | 3.57 % | 3.52 % | -4.67 dB | 0.0014 uA | 7, as recorded |
| mos_ss, bcs, 125 C | 10.67 mA | 2.683 | 3.58 % | 3.50 % | -6.75 dB | 0.31 uA | 7, as recorded |
| mos_ff, wcs, -40 C | 7.76 mA | 2.686 | 3.62 % | 3.47 % | -6.03 dB | 0.022 uA | 7, as recorded |
| mos_ff, wcs, 125 C | 8.52 mA | 2.671 | 3.43 % | 3.65 % | -8.58 dB | 3.71 uA | 8, as recorded |

Every binding row holds in these cases. The code is set at 1.2 V, and at ff_125 and
1.08 V the search would pick one code lower; the recorded code still gives 2.669.

The wake-up bench (its 187 ns version at 20 points a period) at the four crossings
settles in 22.0 to 29.8 ns (mos_ff with rppd and
cap_cmim at wcs, -40 C, the slowest), the restarts in at most 23.3 ns, and b2 and b3 in
at most 22.8 ns, all inside their rows.

## Supply against the budget

The study deck modulator_split.sp, written by bench/study/split.tcl from the two top
netlists and run by `make study`, feeds each instance through its own ammeter. At tt_27
with both vectors large, against the plan's supply budget:

| Block | Budget | Split at tt_27 | Off by |
|---|---|---|---|
| OTA I and OTA Q | 2 x 1.95 mA | 2 x 1.935 mA | -0.8 % |
| TIA | 3.69 mA | 3.665 mA | -0.7 % |
| bias reference | 0.75 mA | 0.887 mA | +18 % |
| two level drivers | 0.23 mA | 0.228 mA | -0.7 % |
| two class-AB buffers | 0.24 mA | 0.233 mA | -2.8 % |
| ladder | 0.05 mA | 0.050 mA | -0.6 % |
| switch quads | | 0.5 nA each | |
| total | 8.86 mA | 8.932 mA | +0.8 % |

Every line is within 30 % (review D5). The bias reference draws 18 % more than its line
because the second version added the preset replica and its copies (doc/bias_reference.md).
The split's total equals the states bench's 8.937 mA with both vectors small and
8.932 mA with both large.

## Power-down

In power-down every path from vdd to vss passes an off device (the plan's power-down
table), and the quads are AC-coupled on both sides, so the DC stack of the loads, the on
switches and the TIA nmos that review M3 found has no path: no state draws more than
3.71 uA at any corner, where the stack measured 0.7 to 4.3 mA. The worst state is 0011
at the hot corners and 0000 at the cold ones, and the 16 states differ by at most 2 %.

At ff_125, the worst corner, each branch of the split (state 0000, code 7, `make study`)
agrees with the same cell's own bench in power-down, each simulated on its own:

| Branch | Split in the block | Own bench at ff_125 |
|---|---|---|
| bias reference | 0.478 uA | 0.477 uA (bias.pd_ua) |
| level drivers, vcm and vquad | 0.407 + 0.609 uA | 1.02 uA (levels.pd_ua) |
| OTA I and OTA Q | 2 x 0.483 uA | 0.479 uA each (vga_ota.ota_pd_ua) |
| summing TIA | 0.512 uA | 0.51 uA (core_supply.sp in make study) |
| switch quads | 2 x 0.041 uA | |
| ladder | 0.152 uA | 0.152 uA (ladder.pd_ua) |
| two buffers | 2 x 0.230 uA | 0.229 uA each (buffer.pd_ua) |
| total | 3.67 uA | 3.66 uA with the quads from the split |

The powerdown bench reads 3.71 uA in its worst state (0011, code 8) at the same corner.
The level drivers take 1.02 uA of it (F21), the largest single branch.

## Faults on the block

Each entry that reruns a bench fails an own row at one corner, the corner where the fault
shows most (review C1); the locked row still holds all seven corners on the design.

| Entry | Patch | Row it fails | Without the fault | With it |
|---|---|---|---|---|
| quarter_switch | one straight switch of switch_quad at a quarter width | evm_16qam_at_ss_125 (5 %) | 3.49 % | 11.39 %, caught |
| buffer_tail_control | both input-pair tails of class_ab_buffer at a fifth | control_settling_at_ss_m40 (30 ns) | 19.7 ns | 55.96 ns, the whole cold segment, caught |
| buffer_tail_wake | the same | wake_up_at_ss_m40_low_supply (50 ns, at 1.08 V) | 36.5 ns | 55.96 ns, the whole cold segment, caught |
| buffer_tail_slew, buffer_tail_settle | the same | buffer_slew_at_ss_m40, buffer_settle_at_ss_m40 | | caught on the buffer bench (the control document, Faults) |

quarter_switch, from `signoff sim signoff/modulator.toml states --samples 0` on a copy of
the working tree of 24 December 2026 with tests/faults/quarter_switch.patch applied,
against the clean figures of the Figures table:

| Corner | evm_16qam without, % | with the fault, % |
|---|---|---|
| tt_27 | 3.48 | 10.16 |
| tt_m40 | 3.49 | 10.02 |
| tt_125 | 3.47 | 10.97 |
| ff_m40 | 3.46 | 9.65 |
| ff_125 | 3.64 | 10.95 |
| ss_m40 | 3.53 | 10.51 |
| ss_125 | 3.49 | **11.39** |

The fault is caught at every corner and shows most at ss_125, so its row is
evm_16qam_at_ss_125.

The buffer-tail fault on the wakeup bench, from `signoff sim signoff/modulator.toml
wakeup --samples 0` on two copies of the working tree of 24 December 2026 with the
measure of review C2 and the fit on ngspice's own time points, one with
tests/faults/buffer_tail.patch applied; ns:

| Corner | control_settle without | with the fault | settle_ns (wake_up) without | with the fault |
|---|---|---|---|---|
| tt_27 | 17.3 | 38.6 | 23.1 | 23.7 |
| tt_m40 | 15.6 | 45.95 | 23.5 | 24.1 |
| tt_125 | 19.8 | 35.7 | 22.4 | 22.8 |
| ff_m40 | 13.9 | 28.4 | 19.5 | 18.9 |
| ff_125 | 16.0 | 25.9 | 18.0 | 18.3 |
| ss_m40 | 19.7 | **55.96** | 29.1 | 29.6 |
| ss_125 | 23.5 | 45.96 | 27.4 | 28.0 |
| ss_m40 at 1.08 V | 32.1 | 55.96 | 36.5 | **55.96** |
| ff_125 at 1.08 V | 19.1 | 29.9 | 20.4 | 20.7 |

The faulted buffers settle latest at ss_m40, where b2 and b3 are not within 1 % by the end
of the cold segment, so buffer_tail_control fails control_settling_at_ss_m40; at ff_m40
and ff_125 it would not have been caught. At the seven corners at 1.2 V the fault moves
wake_up by at most 0.56 ns, because with both vectors small the envelope needs b2 only
within about 94 mV (review D3). Only at ss_m40 and 1.08 V does the faulted cold segment
end 1.6 % below the settled envelope (2.461 mV against 2.500 mV), so that it counts as its
whole length, 55.96 ns; the buffer_tail_wake entry fails wake_up_at_ss_m40_low_supply
there, an own row with wake_up's figure and limit at the slow-cold crossing of the plan.
The clean design's cold segment ends 0.88 % below the settled envelope at that crossing,
inside the 1 %. The buffer is not slowed to make either entry fail.

bias_restart and window_reset fail rows of the bias reference, on their one corner
(the bias reference's document, Restarts and faults); bias_restart is not caught and is
listed in signoff/pending.

## CI time

In the two-core CI run of 24 December 2026 on a clean clone of commit 1b4ff5c (README, CI
time), the block's benches took 6,423 s of CPU time of the spec check's 8,312 s: wakeup
2,723 s (9 runs of 303 s), states 2,312 s (47 of 49.2 s), trim 1,210 s (7 of 173 s) and
powerdown 178 s. The machine ran about 1.8 times slower on these benches that day than on
the day of 827cf0c's run (160 s a wakeup run then). Each fault now reruns one corner: the
two buffer-tail entries on the wakeup bench took 317 and 298 s, and quarter_switch 59 s,
in place of about 20 minutes for the fourteen wakeup reruns before. CI took 82.5 minutes
against 60, and the overrun is open in signoff/pending as ci:two_core_time.
