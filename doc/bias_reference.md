# Bias reference

The cell `bias_reference` feeds every tail, mirror and level tap of the block from one
reference current, starts it when `en` rises, boosts the OTAs' tail lines while they
charge, and gives the block a wake window for its level drivers and feed switches. It is
proved on its schematic, netlist/bias_reference.spice, and listed in
signoff/modulator.toml with `layout = ""` until it is drawn. Its benches are
bench/bias.sp (operating point, power-down and the time course) and bench/bias_spread.sp
(the operating point alone, for the mismatch samples).

This is the second version of the cell. The first started in 9.9 to 11.6 ns at the hot
corners against 5 ns (F10), its tail lines came within 1 % 14.3 to 23.0 ns after `en`
against 15 ns (R2 of the review of the reference redesign), its wake window was an RC
delay that closed at 16.2 to 24.9 ns and at 26.3 ns at ss_m40 and 1.08 V (R1), and its
current spread by 4.2 % sigma at the master line, which spread the core's supply by
0.33 mA sigma (F24, R3). The Bias reference section of the plan asks for all four to close
together; the attempts are recorded below.

## Circuit

The reference current is the sum of two self-biased loops.

- A constant-gm loop: M1 (5/1.2 um) and M2 (20/0.6 um in four fingers, eight times M1 in
  W/L) with Rs of 3.9 kohm of rppd in M2's source, and a pmos mirror of 10/0.5 um devices
  above them. It carries 31.2 uA at tt_27 with 0.124 V across Rs, and rises with
  temperature.
- A Vgs/R loop, the CTAT branch of the plan: R3 (5.7 kohm of rppd) carries the
  gate-source voltage of M5 (10/0.5 um, 0.382 V at tt_27), and M6 closes the loop. It
  carries 65.0 uA at tt_27 and falls with temperature.

One pmos copy of each loop, the same 10/0.5 um device as the loop's own, feeds the master
diode (10/1 um in five fingers), 96.5 uA at tt_27. The first version ran each loop at
10 uA in devices of 1 to 4 um and fed the master with five copies of each; the loops now
run at three to six times the current in devices of five to twenty times the area, so
that their mismatch falls while their lines stay about as fast, and the copies no longer
multiply the loops' errors. The share of the two loops (about a third from the
constant-gm loop) was set so that the reference over the seven corners stays within
1.6 % of the first version's ratio to tt_27 (table below): every bench downstream keeps
the currents it was designed for.

The master diode returns through its own pin, `vssm`, which modulator_core ties to vss.
It lets a bench read the reference at the master line instead of through a 2/1 um sink,
which alone spreads 1.75 % (R3 of the review).

Every sink is a 2/1 um unit or a multiple of it at 20 uA a unit. The tails are sourced
from a pmos line whose diode runs at 200 uA, each tail output the same size as that diode
(40/1 um). The levels come from one rppd divider, 0.91 and 5/24 of vdd, exported as the
taps `cm_tap` and `quad_tap` for the two level drivers (doc/level_driver.md).

### Start

Three things happen when `en` rises, each from an rppd and cap_cmim delay gated with the
buffered `en`, and each delay node is emptied by an nmos as soon as `en` falls, so that
every enable gets the whole sequence however short the power-down was (W2).

- For about 1.5 ns (the start delay) each loop's pmos line is pulled down through a
  0.5 um long nmos and the other line of each loop (M1's gate line, M6's gate line) is
  pulled up through a 1 um long pmos. Each pull is two devices in series, one gated by
  the enable and one by the delay, so that no gate lies between `en` and the pull.
- For about 4 ns (the preset delay) the master line, which carries every sink, is driven
  to the voltage of a replica of the master. The replica is one 2.4/1 um finger fed by
  copies of the loops a fifth the size of theirs, so it follows the loops at once. A
  follower of 5/0.25 um, whose gate sits the Vgs of a 1/0.25 um replica follower above
  the replica, drives the master line. Without it the line charges from the master's
  own 100 uA, and the reference came within 10 % only 5 to 7 ns after `en` at the hot
  corners (attempts 1 and 3 below). The replica finger is 2.4 um rather than 2 um so
  that the preset ends just below the final value: at 2 um it overshot by 13 % at
  ss_125 after a power-down and the restarts came 1.2 to 1.4 ns after the cold start.
- For about 7 ns (the kick) each OTA's tail current is doubled into a second diode the
  size of an ota_tails tail, both switched at their sources, so the tail line charges at
  twice the current and settles at the same voltage (F6). The kick now only does this;
  the first version's detectors on the loop lines are gone. Its length, 5.9 to 9.0 ns
  over the corners, was chosen among 34 to 58 um of rppd in its delay for the least
  tail time over the corners (34, 37, 40 and 43 um gave a worst of 14.0, 14.4, 14.8 and
  15.3 ns, at ss_m40 each time). The boost is not exactly ratioed (its pmos is 20/0.5 um
  against the tail's 40/1 um, to keep the line of the tails light), so the tail line
  settles its last few percent by itself after the kick; a boost that ends on the
  line's own state was not built, and a 40/1 um boost device slowed the line more than
  it gained (17 to 25 ns).

### Wake window

The window is high from `en` rising until a MOS capacitor (an nmos of 5/3 um), charged by
two 0.5/0.5 um pmos copies, one of each loop, crosses the inverter threshold. A delay of
rppd and cap_cmim spreads by about 1.5 to 1 over the corners, because the kit moves both
to their worst case together, and 23 to 15 ns leaves no room for that. The copies'
current follows the reference, and the constant-gm copy rises with temperature while the
Vgs/R copy falls; with one of each the window closes at 15.9 to 19.1 ns over the seven
corners and 17.2 and 21.4 ns at the two crossings at 1.08 V, loaded by both drivers
(levels bench). With the Vgs/R copy alone it spread from 15.0 to 23.4 ns (attempt 7).
The window also starts its count only once the loops conduct, so it tracks the
reference's start. Its complement `wakeb` is the NAND's own output, so that it leads
`wake` when the window closes; the level drivers buffer it on their own switched
supplies, which keeps the gates here small.

### Power-down

In power-down every pmos line is pulled to vdd and every nmos line, the master line and
both taps to vss, through devices of 2 um (4 um on the master line), so that a 5 ns
power-down leaves the same state as a long one. Each nmos whose drain then sits at vdd
has an off switch in series. The preset follower's drain has two pmos switches in
series, the one gated by `en` 0.5 um long: with a minimum-length switch it leaked 80 nA at
ff_125. Every sink also has an off switch at its drain, because in the block the OTA's
replica pull-up and the loads' floating drains put vdd there (F16).

## Outputs

Design values at tt_27 and 1.2 V, from `signoff sim signoff/modulator.toml bias` on the
schematic (run of 23 December 2026 on the working tree that became this change), the
sinks held at 0.6 V and each tail output into an extracted ota_tails.

| Port | Kind | Design | tt_27 | Range over the seven corners |
|---|---|---|---|---|
| tail_i, tail_q | sourced into each OTA's tail diode | 200 uA | 193.5 uA | 169.7 to 227.2 uA |
| steer_i, steer_q | sunk from each OTA's steering replica | 200 uA | 198.9 uA | 174.0 to 233.1 uA |
| tia | sunk from the TIA's pmos load diode | 50 uA | 50.4 uA | 44.6 to 58.6 uA |
| buf_i, buf_q | sunk, the bias of each class-AB buffer; their mean is the reference figure | 20 uA | 19.8 uA | 17.2 to 23.2 uA |
| shift_ip, shift_in, shift_qp, shift_qn | sunk through each active-inductor load's Rg | 20 uA | 19.8 uA | 17.2 to 23.2 uA |
| vssm | return of the master diode | 100 uA | 96.5 uA | 86.3 to 111.8 uA |
| cm_tap | divider tap of the input common-mode level | 1.09 V | 1.093 V | 1.091 to 1.096 V |
| quad_tap | divider tap of the quad channel level | 0.25 V | 0.252 V | 0.2515 to 0.2539 V |
| wake, wakeb | the wake window, loaded by both drivers (levels bench) | 15 to 23 ns | 17.2 ns | 15.9 to 19.1 ns |

The cell draws 886 uA from its own supply at tt_27 (tails, master, loops, replica during
the preset, divider), 138 uA more than the first version, and 1036 uA at ff_125. The
core's supply nevertheless reads 10.37 mA at ff_125 against 10.51 mA before (core_states,
signoff sim of the same tree), because the sinks now sit on a reference that is a little
lower there (23.2 against 24.0 uA).

## Corner table

From the same run. After it, the preset follower's drain got an nmos that holds it low
once the preset has run, so that no node of the cell floats (it also shortened the core's
operating point by about 7 %). The bias bench then gave start-ups of 3.18 to 4.33 ns,
restarts at most 0.35 ns after the cold start (ss_125; 0.36 ns at ff_125 with the
1 ns restart, below), tail lines from en of 11.5 to
14.0 ns and a tail wake of at most 9.67 ns; the CI run of the change reports the final
figures. The reference is the mean of the two buffer sinks; the master is the
current at `vssm`.

| Corner | Reference (uA) | Master (uA) | Start-up (ns) | Tail lines from en (ns) | Restart after 5 and 20 ns (ns) | Tail wake from start (ns) | Kick (ns) | Window, unloaded (ns) | Power-down (uA) | Sinks off (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 19.76 | 96.5 | 4.22 | 13.03 | 4.40, 4.39 | 8.8 | 7.3 | 16.0 | 0.0030 | 0.0010 |
| tt_m40 | 18.92 | 92.6 | 4.27 | 12.77 | 4.36, 4.36 | 8.5 | 7.2 | 15.6 | 0.0009 | 0.0000 |
| tt_125 | 21.22 | 103.6 | 3.61 | 11.51 | 4.01, 3.96 | 7.9 | 7.5 | 17.1 | 0.1414 | 0.0546 |
| ff_m40 | 20.65 | 98.7 | 4.10 | 11.71 | 4.17, 4.16 | 7.6 | 5.9 | 15.0 | 0.0036 | 0.0002 |
| ff_125 | 23.23 | 111.8 | 3.18 | 12.18 | 3.61, 3.53 | 9.0 | 6.1 | 16.4 | 0.4772 | 0.2043 |
| ss_m40 | 17.22 | 86.3 | 4.34 | 14.00 | 4.48, 4.47 | 9.7 | 8.8 | 16.2 | 0.0003 | 0.0000 |
| ss_125 | 19.55 | 96.9 | 3.68 | 12.81 | 4.19, 4.14 | 9.1 | 9.0 | 17.7 | 0.0476 | 0.0078 |
| row | 14 to 28 | | at most 5 (bias_start) | at most 15 (bias_tail_ready) | at most 1 later than start-up (bias_restart) | at most 10 (bias_tail_wake) | | | at most 0.5 (bias_power_down) | at most 0.3 (bias_sink_leakage) |

Start-up is the time from `en` rising until the reference stays within 10 % of its final
value. The tail lines are counted from `en` until a tail unit of the extracted ota_tails
stays within 1 % of its final current (row bias_tail_ready, R2); the tail wake is the
same moment counted from the start-up, as the first version's table did. Every restart,
after 5 ns and after 20 ns of power-down, comes at most 0.51 ns after the cold start
(ss_125), with the preset path at ss_125 and ff_125 among them (R4).

The reference over the corners, as a ratio to tt_27, against the first version (master
line, plain ngspice on the loops alone):

| | tt_m40 | tt_125 | ff_m40 | ff_125 | ss_m40 | ss_125 |
|---|---|---|---|---|---|---|
| first version | 0.957 | 1.084 | 1.037 | 1.191 | 0.890 | 1.001 |
| this version | 0.957 | 1.082 | 1.022 | 1.172 | 0.889 | 1.009 |

## Mismatch

`signoff sim signoff/modulator.toml bias_spread --samples 40` at tt_27, with the fixed
seeds of signoff (row bias_ref_spread, R3): the master current spreads by 1.55 % sigma
over mean (96.5 uA mean), against 2 %. The first version spread by 4.2 % at the master
(plain ngspice, 40 seeds) and 5.4 % through the buffer sinks.

The core's supply spread by 0.152 mA sigma over the 40 samples of core_states at tt_27
in the run above, against 0.32 mA with the first version (F24). After the preset
follower's drain got its hold-low nmos, which renumbers the mismatch draws, the CI run
of the change read 0.185 mA against the row's 0.16 mA (core_supply_spread, in
signoff/pending). Forty samples resolve a sigma to about 11 %, so the two draws do not
disagree, and the row is not met with margin: the reference's 1.55 % gives about
0.09 mA and the other mirrors about 0.11 mA (R3).

### By hand, from the kit's mismatch parameters

The kit gives threshold sigmas of 3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos, over the square root of W times L, and 1.2 % for rppd's sheet resistance,
taken here over the square root of its area. The operating point is from plain ngspice at
tt_27 (gm/Id of each device from the model).

- Constant-gm loop. With I Rs = Vgs1 - Vgs2 + Vos, the loop's current moves by
  dI/I = dVos / (Vrs - (1/gm1 - 1/gm2) I) = dVos / (0.1245 - 0.0593) V, 1.53 % a mV.
  Vos gathers M1 (6 um2, 1.59 mV), M2 (12 um2, 1.13 mV) and the pmos mirror: two 5 um2
  devices differ by 1.39 mV, gm/Id of 9.5 makes that 1.32 % of current, which moves
  Vgs1 by 1.32 % / 8.75 per V = 1.51 mV. Together 2.47 mV, so 3.8 % for the loop. The
  master's copy adds 1.32 %: 4.0 % on that share.
- Vgs/R loop. The current is Vgs5 / R3. Vgs5 moves with M5's threshold (5 um2, 1.74 mV)
  and with the M7 to M8 mirror (0.94 % of current at gm/Id 6.8, over gm/Id 11.9 of M5,
  0.79 mV): 1.91 mV of 0.382 V, 0.50 %. R3 (22 um2) adds 0.26 % and the master's copy
  0.94 %: 1.10 % on that share.
- The master carries 0.323 of the first and 0.674 of the second:
  sqrt((0.323 x 4.0)^2 + (0.674 x 1.10)^2) = 1.49 %.

The 40 samples give 1.55 %, 1.04 times the hand figure. A factor of 2 in any device area
or a missing mirror would show.

## Start-up at ss_125 by hand

The reference is up when the loops conduct and the master line has reached its voltage.
From plain ngspice at ss_125: a 10/1 um nmos diode at 0.54 V shows 5.1 fF per um2 of gate
and a 10/0.5 um pmos 8.2 fF per um2 (ac current at 1 MHz); the start pull (1.2/0.5 um in
series with 1/0.13 um, both gates at vdd) sinks 127 uA at 0.9 V and the Vgs/R loop's pull
(0.8/0.5 um) about 85 uA; the preset follower sources 368 uA at half its swing.

- The Vgs/R loop's pmos line carries about 16.3 um2 of pmos gate, 0.14 pF, pulled from
  1.2 V to its 0.55 V by 85 uA: 1.06 ns.
- The master line carries 87 um2 of nmos gate, 0.44 pF, driven from 0 to 0.54 V by the
  follower: 0.65 ns.
- The enable buffers and the pull's own gates take about 0.2 ns.

In series that is 1.9 ns against 3.68 ns for the cold start simulated at ss_125 (4.19
and 4.14 ns for the restarts), a factor of 1.9. The estimate leaves out the start
pulse's own length, about 1.8 ns at ss_125, after which the loops settle by
themselves; with it the estimate would pass the simulation. Without the preset the master line
would charge from the master's 97 uA, 0.44 pF x 0.54 V / 97 uA = 2.5 ns on top, which is
what the first attempts below showed at the hot corners.

## Attempts

Each from plain ngspice on a copy of the cell (loops, start and master only, outputs held
at fixed voltages), cold start from `en` rising; start-up in ns at tt_27 and ss_125, and
the master's sigma over 40 seeds where it was run.

| # | Version | tt_27 | ss_125 | Master sigma | Kept? |
|---|---|---|---|---|---|
| 0 | first version (signoff run of commit 5bfce48) | 3.69 | 11.62 | 4.2 % | replaced |
| 1 | loops at about 50 uA in larger devices, one copy each into the master, pmos lines pulled down by a 1.3 ns pulse | 2.09 | 6.81 | 1.51 % | the loops kept; the master line is then the slow part (at 3 ns after en the loops were at 0.68 and 0.94 of their final currents and the master line at 0.34 at ss_125) |
| 2 | the master line boosted by three more loop copies into three more master diodes while a delay runs, switched off together | 5.44 | 8.60 | | no: the extra diodes sink the loops' first current, and switching the copies on kicks the Vgs/R loop |
| 3 | the master line pulled up by a pmos during the start pulse | 3.49 | 6.69 | | no: the pull has no target, and the hot corners undershoot while the cold ones overshoot |
| 4 | the master at 200 uA from two copies of each loop | 3.78 | 6.96 | | no: the loops carry twice the copy capacitance |
| 5 | 1 with a replica of the master and a follower that presets the master line for about 3 ns | 3.10 | 6.39 | | the preset kept; the replica sat 10 to 26 mV above the master, because its fingers differed from the master's, and the Vgs/R loop started late at ss_125 until M6's gate line was pulled up too |
| 6 | an open-loop stage, M1 fed from the Vgs/R loop, in place of the constant-gm loop | 3.82 | 5.67 | | no: it rises far less with temperature (0.978 of tt_27 at tt_125 and 0.999 at ff_125, against 1.084 and 1.191), so every downstream corner would move |
| 7 | the wake window from a MOS capacitor charged by a Vgs/R copy alone | | | | no: 15.0 to 23.4 ns unloaded over the corners; with a copy of each loop 15.0 to 17.7 ns unloaded in this version |
| 8 | this version: 5 with the replica's fingers matched, the pulls sized, the preset and start delays set, drains of the power-down pulls widened | 4.22 | 3.68 | 1.55 % (signoff) | yes |

## Crossings at 1.08 V

`signoff sim signoff/modulator.toml bias --corner ss_m40,ff_125,ss_125 --at vdd=1.08` and
the levels bench at the two crossings (run of 23 December 2026).

| Case | Reference (uA) | Start-up (ns) | Restarts (ns) | Tail lines from en (ns) | Window (ns) | Power-down (uA) |
|---|---|---|---|---|---|---|
| ss_m40 at 1.08 V | 14.16 | 7.14 | 6.36, 6.43 | 16.0 | 21.4 loaded | 0.0001 |
| ff_125 at 1.08 V | 21.96 | 4.52 | 2.05, 2.09 | 16.4 | 17.3 loaded | 0.458 |
| ss_125 at 1.08 V (no row) | 17.93 | 7.77 | 7.16, 7.31 | 19.6 | 18.5 unloaded | 0.045 |

The start-up misses 5 ns at ss_m40 and 1.08 V (row bias_start_low_supply, in
signoff/pending; the first version took 5.15 ns there). There M6's gate line must rise to
Vgs5 + Vgs6, about 1.05 V, within 30 mV of the supply, so the Vgs/R loop starts with its
pmos mirror out of saturation. A longer start pulse helps there and costs the corners at
1.2 V: with 13 um of rppd in the start delay instead of 12 um, ss_m40 at 1.08 V starts in
6.0 ns and ss_m40 at 1.2 V in 4.62 ns; with 15 um, 3.4 and 5.13 ns. A wider M6, for less
Vgs, loaded the line and was slower (12.2 ns, with the 10 um delay of attempt 8's first
setting).

## Crossings of passives against transistors

signoff's corners tie rppd and cap_cmim to the transistor corner. `make check` runs the
bias bench in plain ngspice at the four crossings of the plan (tests/test_bias_crossings.tcl)
and holds each to the bench's seven rows that run at every corner; all four fail and are
listed misses (run of 23 December 2026 on the tree of this version).

| Case | Reference (uA) | Tail (uA) | Start-up (ns) | Tail lines from en (ns) | Window, unloaded (ns) | Restart delay (ns) | Power-down (uA) |
|---|---|---|---|---|---|---|---|
| mos_ss, res_bcs, cap_bcs, -40 C | 20.81 | 202.9 | 5.00 | 12.1 | 15.1 | -0.50 | 0.0003 |
| mos_ss, res_bcs, cap_bcs, 125 C | 24.91 | 236.8 | 7.00 | 17.4 | 15.4 | -0.34 | 0.048 |
| mos_ff, res_wcs, cap_wcs, -40 C | 16.43 | 165.1 | 5.19 | 14.1 | 17.1 | 0.02 | 0.004 |
| mos_ff, res_wcs, cap_wcs, 125 C | 17.91 | 178.3 | 6.09 | 17.2 | 19.6 | 0.08 | 0.477 |

The start pulse, the master preset and the kick are delays of rppd and cap_cmim, set for
loops whose speed moves with the transistors; crossed, slow transistors get short pulses
and fast ones long pulses, and the start misses 5 ns at all four. Delays that follow the
transistors (the wake window already does, from the loops' own currents) are the mend;
they were not built in this change. The window stays inside 15 to 23 ns at all four.

## Restarts and faults

The bias bench takes the cell through four enables in one .tran (review C4 of the CI cost
plan): cold from power-down, then after 5 ns, 20 ns and 1 ns of power-down, each after
about 46 ns on. A 5 ns pulse empties the start and preset delays (about 0.6 and 2 ns),
so the 1 ns pulse is the case that tests a reset that is left out. restart_delay_ns is
the slowest of the three restarts less the cold start. The .tran runs at 50 ps, which
reads every figure within 0.05 ns of the 20 ps it used before, in 3,970 points in place
of 9,538 (signoff sim at tt_27 and ss_m40, 24 December 2026, on the tree of commit
827cf0c with the new deck).

With the new deck (signoff sim of the bias bench at the seven corners, same day):

| Corner | Cold start (ns) | After 5 ns (ns) | After 20 ns (ns) | After 1 ns (ns) | restart_delay_ns |
|---|---|---|---|---|---|
| tt_27 | 4.22 | 4.34 | 4.33 | 4.37 | 0.15 |
| tt_m40 | 4.27 | 4.33 | 4.33 | 4.36 | 0.09 |
| tt_125 | 3.60 | 3.85 | 3.80 | 3.89 | 0.28 |
| ff_m40 | 4.10 | 4.15 | 4.14 | 4.16 | 0.07 |
| ff_125 | 3.18 | 3.43 | 3.35 | 3.54 | 0.36 |
| ss_m40 | 4.32 | 4.42 | 4.41 | 4.44 | 0.11 |
| ss_125 | 3.67 | 4.01 | 3.97 | 3.88 | 0.34 |

Each fault that reruns a bench fails a row with one corner, the corner where it shows
most, so that it costs one run of its bench (review C1 of the CI cost plan). The locked
and own rows it stands for still hold every corner on the design.

bias_restart (tests/faults/bias_restart.patch) removes the nmos that empties the kick
delay when en falls. With the patch applied to a copy, at the seven corners:

| Corner | Restarts after 5, 20 and 1 ns, with the fault (ns) | restart_delay_ns without | with the fault |
|---|---|---|---|
| tt_27 | 4.20, 4.30, 4.16 | 0.15 | 0.08 |
| tt_m40 | 4.28, 4.32, 4.29 | 0.09 | 0.06 |
| tt_125 | 3.48, 3.74, 3.29 | 0.28 | 0.15 |
| ff_m40 | 4.09, 4.13, 4.07 | 0.07 | 0.06 |
| ff_125 | 3.12, 3.33, 2.94 | 0.36 | 0.16 |
| ss_m40 | 4.36, 4.38, 4.38 | 0.11 | 0.07 |
| ss_125 | 3.52, 3.87, 3.32 | 0.34 | **0.21** |

Without the reset the restarts come earlier, not later: the kick no longer loads the
reference while it restarts, and the start pulse and the preset restart the loops on
their own delays (review W2). The fault reads latest at ss_125, so its entry fails
bias_restart_at_ss_125; it moves the figure most at ff_125, where it reads 0.20 ns
earlier. It is not caught at any corner and stays in signoff/pending. The only place it
slows a restart is ff_125 at 1.08 V, where the 1 ns restart comes 4.59 ns after en
against 2.06 ns without; no row holds restarts at 1.08 V.

window_reset (tests/faults/window_reset.patch) removes the nmos that empties the wake
window's capacitor when en falls. The levels bench, with the patch applied to a copy and
without, at the seven corners (signoff sim, 24 December 2026, tree of commit 827cf0c):

| Corner | level_window_short without (ns) | with the fault | level_window_long with the fault |
|---|---|---|---|
| tt_27 | 17.1 | 0 | 12.5 |
| tt_m40 | 16.7 | 0 | 13.2 |
| tt_125 | 18.2 | 0 | 0 |
| ff_m40 | 15.9 | 0 | 12.4 |
| ff_125 | 17.3 | 0 | 0 |
| ss_m40 | 17.5 | 0 | 13.9 |
| ss_125 | **18.9** | 0 | 0 |

Every corner reads 0 with the fault, so it fails the row where it moves the window most,
ss_125, on level_window_short_at_ss_125 (at least 15 ns).

## What is open

Each of these is in signoff/pending with its figure.

- The start-up at ss_m40 and 1.08 V, 7.14 ns against 5 ns (above).
- The start-up at the four crossings of passives against transistors, 5.00 to 7.00 ns
  against 5 ns, and the tail lines at the two hot ones, 17.2 and 17.4 ns against 15 ns
  (listed misses of make check).
- The levels still settle 7.8 ns after the window closes at ss_125 (26.9 ns against
  25 ns) and 12.9 ns after it at ss_m40 and 1.08 V (34.3 ns), doc/level_driver.md.
- The power-down current at ff_125 is 0.477 uA against 0.5 uA, and the sinks leak
  0.204 uA more with vdd on their drains.
- The tail outputs differ by 0.38 % sigma between I and Q (F14), nearly the whole I
  against Q gain allowance of the EVM budget.
- The cell is not drawn yet, so every bias row is also pending on its layout.
