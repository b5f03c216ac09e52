# Modulator core

The cell `modulator_core` is the signal path of the modulator without the trim ladder and
the two class-AB buffers. Two `vga_ota` cells turn the I and Q input vectors into
differential currents, two `switch_quad` cells choose the polarity of each, and
`summing_tia` adds the two currents at the summing nodes and drives the 100 ohm load.
`bias_reference` and the two level drivers (`level_driver_cm` for vcm and
`level_driver_quad` for vquad) are inside the core, so every bias current on the benches
comes from the reference. The OTA outputs, the switch channels and the TIA inputs each sit
at their own DC level, with cap_cmim between them.

The core and its two new cells are proved on their schematics (netlist/modulator_core.spice,
netlist/switch_quad.spice and netlist/summing_tia.spice) and are listed in
signoff/modulator.toml with `layout = ""` until they are drawn.

## Ports

| Port | Direction | Function |
|---|---|---|
| in_ip, in_in | input | I+ and I- vectors at 5.4 GHz, AC-coupled inside the OTA |
| in_qp, in_qn | input | Q+ and Q- vectors, 90 degrees behind I |
| out_p, out_n | output | differential output into 100 ohm |
| b0, b1 | input | I and Q polarity: 0 routes the positive vector to sum_p |
| b2_sel, b3_sel | input | I and Q magnitude: 1 large, 0 small |
| b2, b3 | input | small-state trim levels of the I and Q OTA, from the buffers |
| vref | input | reference level of both steering replicas, from the ladder |
| en | input | 1 enables the core, 0 is power-down |
| buf_i, buf_q | output | 20 uA bias sinks of the reference for the two buffers |
| vdd, vss | supply | 1.2 V supply and ground |

The control inputs are 1.2 V CMOS levels.

## Switch quads

Each quad has four nmos switches of 20/0.13 um between the OTA side (in_p, in_n) and the
summing nodes. b low turns on the straight pair (in_p to sum_p, in_n to sum_n) and b high
the crossed pair. The straight gates are driven from b through one inverter and the
crossed gates through two, so that the quad loads b with one small gate. The channels are
fed from vquad (0.25 V) through 2 kohm of rppd on the OTA side, and the summing nodes
through 2 kohm inside the TIA, so no switch carries DC current. While the bias
reference's wake window is open, a 2/0.13 um nmos across each feed, gated by wake,
shorts it, so the OTA output capacitors charge at the vquad driver's rate. The TIA holds
the same switches on its two feeds, and vga_ota holds pmos ones on its input feeds.

The plan sized the switches at 40 um for at most 36 ohm at ss_m40 and 1.08 V. On the core,
the switches' capacitance costs more than their resistance: 20 um switches give 0.65 dB
more gain than 40 um at tt_27 and at ss_125, and 80 um switches 1.8 dB less than 40 um
(plain ngspice, one vector driven; finding F23).
With its channel at 0.25 V, a 20 um switch measures 50 ohm at tt_27 and 87 ohm at ss_m40
with its gate at 1.08 V (bench/study/switch_on.sp in `make study`).

## Summing TIA

Each side is a common-gate stage followed by a shunt-feedback stage.

| Device | Size | Current at tt_27 |
|---|---|---|
| input coupling from sum_p, sum_n | 2 pF cap_cmim | |
| common-gate device | 36/0.13 um | 0.50 mA |
| its sink, cut by a 40/0.13 um switch in power-down | 48/0.26 um | |
| cross-coupling of each gate to the other side's input | 0.49 pF cap_cmim | |
| common-gate load | 780 ohm rppd | |
| coupling into the shunt stage | 0.49 pF cap_cmim | |
| shunt-stage nmos | 40/0.13 um | 1.27 mA |
| its pmos load | 104/0.26 um | |
| feedback, which also sets the stage's DC level | 7.8 kohm rppd | |
| header | 300/0.13 um pmos | |

The common-gate input holds the summing nodes at about 75 ohm a side at 5.4 GHz, so the
current of one quad reaches the TIA instead of flowing into the other OTA's output. Each
common-gate device takes its gate signal from the other side's input through a
capacitor, which doubles its differential transconductance at no current. The gates are
biased from a replica at 50 uA that stands on rppd, so the inputs sit near 0.34 V and the
sinks keep their drain-source voltage at every corner. The shunt stage is AC-coupled from
the common-gate load, so its own DC level comes from its feedback resistor alone. Every
current is mirrored from the 50 uA that the reference sinks from the TIA's pmos diode.

In power-down the header is off, the pmos line is pulled to vdd and each input sink is cut
at its source. The cut switches matter because the header sits near vdd when off, so the
common-gate devices see the whole supply. With them, the TIA draws 0.51 uA at ff_125 in
power-down instead of 0.81 uA (plain ngspice, `make study` deck core_supply.sp with en low).

### Why the TIA differs from the plan

The plan's TIA was a single shunt-feedback stage of 60 um at 1.5 mA a side with Rf of
450 ohm (review D7). On the core it gave one vector -15.6 dB at tt_27 and -17.7 dB at
ss_125, so the gain row (large I and large Q, 3 dB above one vector) sat at -12.6 dB and
-14.7 dB, below its -12 dB limit. The path simulation behind the plan's Gain estimate
had one OTA on the summing node. In the core the other quad's on switches tie the
summing nodes to the other OTA's output, which is only about 100 - j80 ohm a side at
5.4 GHz, and the shunt stage's input is about 217 ohm a side, because its loop gain is
held near 0.7 by the 50 ohm half-load. Only 24 % of the OTA's short-circuit current
reached the TIA. Removing the Q quad from the same simulation gave -11.4 dB for one
vector, close to the plan's table (finding F22).

These attempts were recorded at tt_27 in plain ngspice, with one vector driven, all but
the last with the 40 um switches of the plan.

| Attempt | One vector | Supply |
|---|---|---|
| the plan's shunt stage, 60 um, Rf 450 ohm | -15.6 dB | 7.65 mA |
| the same, 120 um, Rf 640 ohm | -14.0 dB | 7.68 mA |
| common-gate stage at 1 mA straight into the shunt stage | -12.8 dB | 9.8 mA |
| the same with Rf of 7.8 kohm and a 40 um shunt device | -9.8 dB | 9.7 mA |
| regulated common gate, booster at 40 uA | -17.6 dB | 8.4 mA |
| cross-coupled common gate, AC-coupled into the shunt stage, as built | -8.7 dB | 8.56 mA |

The regulated common gate failed because its booster, at the current the budget allows,
has too little gain at 5.4 GHz, and the common-gate gate node then follows its source.
The common gate at 1 mA straight into the shunt stage reaches the gain, but draws
11.8 mA at ff_125 by scaling, over the core's 11 mA. The cross-coupled version needs no
booster and half the common-gate current.

## Benches

The core's own benches, core_states, core_sweep and core_wakeup, ran the core with b2,
b3 and vref from ideal sources until the ladder and the buffers existed. The block's
states, trim and wakeup benches took over their rows and their measure code (bench/evm.tcl
and bench/envelope.tcl), and trim/codes.csv replaced trim/levels.csv
(doc/modulator.md). The sections below describe them as they were run, and every figure
names its run.

### core_states

bench/core.tcl is a signoff `command` bench on modulator_core. For its corner it reads the
level code from trim/levels.csv (mismatch samples take the tt_27 code), writes a deck
from bench/core_states.sp and the drive circuit bench/core_drive.sp, runs ngspice and
measures the states file that the deck writes.

The drive circuit feeds in_ip and in_qp from 1 V sources through 50 ohm, with Q 90 degrees
behind I, terminates in_in and in_qn in 50 ohm, and loads the outputs with 100 ohm. b2 and
b3 are set to the ladder level of the code, vdd * (5/24 + (code - 7.5)/60), and vref to
5/24 of vdd, so both follow vdd as the ladder's taps will. The deck sets each of the 16
states with `alter` on the control sources, without reset, takes the operating point and
the 5.4 GHz phasor of v(out_p) - v(out_n), and repeats the first state at the end.

| Figure | Meaning |
|---|---|
| core_ratio | lesser of the I and Q large/small ratios (core_ratio_i, core_ratio_q) |
| core_evm_8psk_pct | rms EVM of the eight 8-PSK states |
| core_evm_16qam_pct | rms EVM of the sixteen 16-QAM states |
| core_gain_db | output over the voltage at in_ip, worst of the four states with both vectors large |
| core_supply_ma | supply current of the core, largest of the 16 states |
| core_repeat_pct | the repeated first state against the first, in % of its magnitude |
| core_level_code | the code read from trim/levels.csv |
| need_8psk, need_16psk | tan(67.5 deg) and 1/tan(11.25 deg), computed in code |
| paper_4db_amplitude, paper_4db_power | 4 dB as an amplitude ratio (1.585) and as a power ratio (2.512) |

The measure stops with an error if the repeat differs by more than 0.05 %, which would
mean that the states did not share one mismatch draw (review S1). It also stops on a
missing, repeated or garbled state.

### The EVM measure

bench/evm.tcl reads the states file and maps the data bits as the paper does: b0 = m0 and
b1 = m1, and for 8-PSK b2_sel = m2 with b3_sel = not m2, so the 8-PSK states are the
eight with b2_sel different from b3_sel. The large and small I vectors are the mean of
the output, signed by b0, over the eight states with b2_sel high or low, and the Q
vectors likewise with b1 and b3_sel. Flipping b0 flips only the I vector, so the Q part
cancels in each mean.

The ideal point of a state has the I part +-L or +-S on the real axis and the Q part on
the -j axis, because Q is driven 90 degrees behind I. 8-PSK takes L = cos 22.5 deg and
S = sin 22.5 deg, and 16-QAM takes 3 and 1. The EVM is the rms error after the
least-squares complex gain g = sum(m r*) / sum(|r|^2) is removed, divided by the rms of
g r. With everything else ideal it gives the plan's table: 2.55 % and 4.55 % at
L/S = 2.6, and 3.56 % and 3.54 % at 2.68. tests/test_core.tcl holds the hand case at
2.6 (2.554 % and 4.545 %, worked in the test).

### core_sweep and trim/levels.csv

Until the ladder exists, the core's small level comes from trim/levels.csv (review D2).
`make levels` runs trim/search_levels.tcl, which runs the core_sweep bench with
`signoff sim` at each corner and picks the code whose lesser ratio is nearest 2.68, the
larger ratio on a tie. The sweep sets b2 = b3 to each of the 16 ladder levels, because one
tap will feed both buffers, and measures six states at each. It takes about 20 minutes,
so it is not part of CI. No row reads core_sweep.

## Corner table

From `signoff run signoff/modulator.toml` on the schematic (the two-core CI run of
23 December 2026 on a clean clone of commit bf11b2e, with the feed switches), at the level
code of each corner in trim/levels.csv.

| Corner | Code | b2, b3 (V) | Ratio | 8-PSK EVM (%) | 16-QAM EVM (%) | Gain (dB) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 7 | 0.240 | 2.685 | 3.60 | 3.48 | -5.66 | 8.57 |
| tt_m40 | 7 | 0.240 | 2.683 | 3.59 | 3.50 | -5.19 | 8.19 |
| tt_125 | 7 | 0.240 | 2.686 | 3.62 | 3.46 | -7.38 | 9.28 |
| ff_m40 | 7 | 0.240 | 2.687 | 3.63 | 3.46 | -4.29 | 9.25 |
| ff_125 | 8 | 0.260 | 2.673 | 3.46 | 3.62 | -6.57 | 10.51 |
| ss_m40 | 7 | 0.240 | 2.680 | 3.56 | 3.53 | -5.67 | 7.30 |
| ss_125 | 7 | 0.240 | 2.684 | 3.59 | 3.50 | -8.02 | 8.28 |

Every row holds at every corner, and the gain is at least -10 dB on the schematic at
every corner, which leaves 2 dB for layout and 2 dB more. The ratio moves little over the
corners, so six corners take code 7 and ff_125 takes code 8. Without mismatch the I and Q
paths are identical, so both EVMs come from the ratio alone and match the plan's table
(3.56 % and 3.54 % at 2.68). The repeated first state agrees with the first to solver
precision at every corner. The supply is the whole core's, of which the buffers and the
ladder are not part, and is the same in every state within 5 uA.

Every operating point of the core needs gmin stepping, so the decks set
`.option noopiter` and skip the plain Newton start. A states run then takes about 14 s
instead of 22 s (tt_27, plain ngspice on an idle core), and the 47 runs (7 corners and
40 samples) about 11 CPU minutes; the figures do not change at any corner or sample.
Before that option, the whole `signoff run` of the modulator configuration took 10 min
on eight cores (50 CPU minutes), with the quarter_switch fault re-running its row at the
seven corners. `bash .ci/run` on a clean clone held to two cores with taskset took
32 min before the option and 30 min with it (commit afc4ae0).

## Mismatch

40 fixed-seed samples at tt_27, code 7, in the same run. The sigma is that of the 40
samples about their mean.

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| ratio | 2.647 | 2.701 | 0.013 (0.49 %) |
| ratio of I | 2.647 | 2.726 | 0.017 |
| ratio of Q | 2.648 | 2.719 | 0.015 |
| 8-PSK EVM (%) | 3.33 | 4.02 | 0.15 |
| 16-QAM EVM (%) | 3.22 | 3.77 | 0.14 |
| gain (dB) | -6.63 | -4.55 | 0.49 |
| supply (mA) | 7.92 | 9.32 | 0.33 |

Both EVM rows hold in every sample with about 1 point to spare. The ratio spreads by
0.49 % sigma, over the 0.4 % of the EVM budget (finding F17), and its least sample
(2.647) sits near the edge of the budget's window of 2.64 to 2.72. The supply current
spreads by 3.8 % sigma (finding F24).

The feed switches added eight devices, so each sample's draw is not the one it was
before them. The run of commit 5bfce48 gave ratio sigma 0.46 %, 8-PSK EVM 3.25 to 3.93 %
and 16-QAM EVM 3.19 to 3.86 % over its 40 samples. The spread is the same within what
40 samples resolve, and the states rows at the corners, without mismatch, moved as the
feed-switch table below shows.

### With the second version of the bias reference

The reference was redesigned for start-up and matching together (doc/bias_reference.md).
`signoff sim signoff/modulator.toml core_states --samples 40` on the schematics of the
tree that made that version (run of 23 December 2026), at the same level codes:

| Corner | Ratio | 8-PSK EVM (%) | 16-QAM EVM (%) | Gain (dB) | Supply (mA) |
|---|---|---|---|---|---|
| tt_27 | 2.685 | 3.60 | 3.48 | -5.74 | 8.65 |
| tt_m40 | 2.683 | 3.59 | 3.50 | -5.23 | 8.30 |
| tt_125 | 2.686 | 3.62 | 3.46 | -7.55 | 9.30 |
| ff_m40 | 2.687 | 3.63 | 3.46 | -4.50 | 9.23 |
| ff_125 | 2.673 | 3.45 | 3.62 | -6.88 | 10.37 |
| ss_m40 | 2.680 | 3.56 | 3.53 | -5.69 | 7.41 |
| ss_125 | 2.684 | 3.59 | 3.50 | -8.06 | 8.40 |

The ratios and EVMs are those of the table above within 0.001 and 0.01 points; the gain
moves by at most 0.31 dB (ff_125) and the supply by at most 0.14 mA, both following the
reference's small shift at each corner. Over the 40 samples the 8-PSK EVM is at most
3.91 % and the 16-QAM EVM at most 3.80 %, and the supply spreads by 0.152 mA sigma
instead of 0.33 mA: the reference's own spread fell from 4.2 % to 1.55 % at its master
line. On the draw of the final netlist (one more device, so other samples) the CI run
read 0.185 mA against the row's 0.16 mA; the row is open (doc/bias_reference.md).

## Wake-up

### core_wakeup

`tclsh bench/core.tcl wakeup` is a second `command` bench on modulator_core. It writes a
deck from bench/core_wakeup.sp and the same drive circuit as core_states, whose en, b2
and b3 sources hold their levels for .op and .ac and carry a time course for .tran. en
rises at 2 ns from power-down, falls at 62 ns for 5 ns and at 117 ns for 20 ns, and the
run ends at 187 ns, so the cold segment lasts 60 ns and each restart 50 ns. b2 and b3 step to the
corner's level from trim/levels.csv at each rise of en and to 0 V at each fall, as the
buffers will pull them. b0 = b1 = 0 and b2_sel = b3_sel = 0, so both vectors are small,
the only state whose envelope depends on b2, b3 and the steering replicas (review S3).
in_ip and in_qp are driven at 5.4 GHz through 50 ohm from the start of the run, 20 mV in
amplitude with Q 90 degrees behind I, and in_in and in_qn are terminated in 50 ohm.

The transient runs with a step of at most a twentieth of a carrier period, and ngspice's
linearize writes the differential output on that grid. bench/envelope.tcl takes the
amplitude of each whole carrier period from a one-bin DFT of its 20 points, splits the
record at the edges of en as the levels bench does, and in each segment takes the final
value as the mean of its last 20 periods. The settle time is the end of the last period
whose amplitude is outside 5 % of that value, counted from the half-vdd rise of en.

The measure stops with an error where a settle time would mean nothing:

- the last 20 periods of a segment spread by more than 1 % of their mean, so the
  envelope has no final value yet;
- a segment's final value is more than 5 % from the .ac phasor of the same state, which
  the deck takes before the transient, so a core that never restarts, or settles on
  another operating point, has no settle time;
- a segment holds fewer than 40 whole periods, the record is not on a grid of a whole
  number of points a period, or a line or figure is missing or unreadable.

| Figure | Meaning |
|---|---|
| core_wake_ns | from en rising after power-down to the envelope within 5 % for good |
| core_rewake_short_ns, core_rewake_long_ns | the same after 5 ns and after 20 ns of power-down |
| core_rewake_ns | the worse of the two restarts |
| core_wake_final_mv | final amplitude of the cold segment |
| core_wake_ac_mv | the .ac phasor of the state times the drive amplitude |
| core_wake_ac_gap_pct | the cold final value against it |
| core_wake_peaks_ns | core_wake_ns from the peaks of each period, measured in the deck (second opinion) |

| Row | Figure | Limit |
|---|---|---|
| core_wake | core_wake_ns at the seven corners | at most 40 ns |
| core_rewake | core_rewake_ns at the seven corners | at most 40 ns |
| core_wake_low_supply | core_wake_ns at ss_m40 and ff_125 with vdd at 1.08 V | at most 40 ns |
| core_rewake_low_supply | core_rewake_ns at the same two | at most 40 ns |

The 40 ns is the output envelope's line of the wake-up table, which leaves 10 ns of the
specification's 50 ns for the buffers' part of b2 and b3 on the whole modulator.

### Corner table

From `signoff sim signoff/modulator.toml core_wakeup` on the schematics of commit 62db443,
with `--corner` naming all seven corners, which also ran the low-supply rows at every
corner at 1.08 V.

| Corner | Cold (ns) | After 5 ns (ns) | After 20 ns (ns) | Final (mV) | Against .ac | Peaks (ns) |
|---|---|---|---|---|---|---|
| tt_27 | 25.4 | 20.0 | 20.9 | 3.673 | -2.14 % | 25.4 |
| tt_m40 | 25.0 | 22.8 | 20.0 | 3.878 | -2.16 % | 25.0 |
| tt_125 | 27.2 | 23.1 | 25.0 | 3.012 | -2.11 % | 27.2 |
| ff_m40 | 19.6 | 19.1 | 16.5 | 4.293 | -2.10 % | 19.6 |
| ff_125 | 22.6 | 20.9 | 22.0 | 3.321 | -2.03 % | 22.6 |
| ss_m40 | 31.1 | 27.0 | 28.7 | 3.673 | -2.31 % | 31.1 |
| ss_125 | 33.1 | 26.1 | 28.5 | 2.799 | -2.33 % | 33.1 |
| row | at most 40 | at most 40 | at most 40 | | | |

| Corner at 1.08 V | Cold (ns) | After 5 ns (ns) | After 20 ns (ns) | Final (mV) |
|---|---|---|---|---|
| tt_27 | 28.1 | 20.9 | 22.9 | 3.012 |
| tt_m40 | 28.1 | 20.9 | 21.7 | 3.127 |
| tt_125 | 29.4 | 24.1 | 26.3 | 2.489 |
| ff_m40 | 22.0 | 16.8 | 18.1 | 3.565 |
| ff_125 (row) | 23.9 | 21.5 | 22.8 | 2.811 |
| ss_m40 (row) | 35.7 | 28.1 | 26.1 | 2.665 |
| ss_125 | 36.1 | 27.0 | 30.4 | 2.244 |

With the second version of the bias reference (`signoff sim signoff/modulator.toml
core_wakeup`, run of 23 December 2026 on the tree of that change) the cold wake-up takes
18.0 to 29.1 ns at the seven corners (ss_m40 the slowest, ss_125 27.6 ns against 33.1 ns
above), the restarts at most 21.8 ns (ss_125), and at 1.08 V 36.5 ns cold and 26.1 ns
after a power-down at ss_m40 (20.4 and 18.7 ns at ff_125). The tables above are from the
first version.

Every row holds at every corner it runs at. The worst is 33.1 ns at ss_125 at 1.2 V and
35.7 ns at ss_m40 at 1.08 V, where the rows run; ss_125 at 1.08 V, which no row runs yet,
takes 36.1 ns. The envelope reaches 10 % of its final value 13 to 22 ns after en at
1.2 V (ff_m40 first, ss_125 last) and then settles in 7 to 11 ns, so the slow corners
are slow because the reference and the tail lines are (findings F10 and R2 of the
review of the reference redesign). Every restart settles faster than the cold start.
At ss_m40 and 1.08 V the envelope undershoots after its first peak and creeps back by
about 1 % between 50 and 70 ns after en. The first version of the bench ran 70 ns
segments (237 ns in all, commit a2f6cbc); against it the shorter run moves no cold
figure by more than 0.2 ns and no restart by more than 2.2 ns (the short restart at
ss_m40 and 1.08 V, 25.9 against 28.1 ns, whose cause was not run down), and it takes a
fifth less time.

### Second opinion

The deck itself measures the cold start again without the DFT: ngspice's `meas`
statements take the largest and least differential output in each carrier period, half
their difference is the period's amplitude, and the same 5 % rule on the mean of the last
20 periods gives core_wake_peaks_ns. At tt_27 both give 25.36 ns. Over the seven corners
and the seven at 1.08 V they differ by at most one carrier period, 0.19 ns (for example
22.02 against 21.84 ns at ff_m40 and 1.08 V), within the 1 ns that the comparison allows. tests/test_wakeup.tcl checks the
DFT itself on a case worked by hand: one period of 2 mV on 1 mV of DC reads 2 mV, not the
peak-to-peak 4 mV.

### The record against the .ac phasor

The settled envelope reads 2.0 to 2.9 % below the .ac phasor of the same state at every
corner and at 1.08 V, the most at ss_m40 and 1.08 V, where the envelope still creeps. It does not come from compression: at tt_27 the gap is -2.1 % at 20 mV and
-2.0 % at 10 mV of drive. With a step of a fortieth of a period it falls to -0.4 % (plain
ngspice, tt_27, 10 mV, 72 ns), so it comes from the twentieth-of-a-period step. A uniform
scale of the envelope does not move the settle time, because the band is taken about the
record's own final value, and the measure's 5 % check on the gap keeps 2.1 points of
margin.

### Feed switches and the RF path

The eight feed switches add capacitance to the OTA gates, the quad channels and the
summing nodes. core_states before (commit 5bfce48) and after (commit d04b327), from
`signoff sim signoff/modulator.toml core_states` at the seven corners:

| Corner | Gain before (dB) | After (dB) | Change | Ratio before | After | Change | 8-PSK EVM change | 16-QAM EVM change |
|---|---|---|---|---|---|---|---|---|
| tt_27 | -5.587 | -5.658 | -0.071 dB | 2.6848 | 2.6848 | 0.000 % | +0.0001 | +0.0003 |
| tt_m40 | -5.118 | -5.188 | -0.070 dB | 2.6835 | 2.6835 | 0.000 % | +0.0001 | +0.0002 |
| tt_125 | -7.310 | -7.383 | -0.073 dB | 2.6863 | 2.6863 | 0.000 % | +0.0001 | +0.0003 |
| ff_m40 | -4.218 | -4.286 | -0.068 dB | 2.6866 | 2.6866 | 0.000 % | +0.0000 | +0.0002 |
| ff_125 | -6.502 | -6.572 | -0.070 dB | 2.6732 | 2.6732 | 0.000 % | -0.0001 | +0.0003 |
| ss_m40 | -5.597 | -5.669 | -0.072 dB | 2.6805 | 2.6805 | 0.000 % | +0.0002 | +0.0001 |
| ss_125 | -7.943 | -8.020 | -0.077 dB | 2.6836 | 2.6835 | -0.004 % | +0.0001 | +0.0003 |
| allowed | | | 0.1 dB | | | 0.2 % | 0.1 point | 0.1 point |

The switches cost 0.07 dB of gain at every corner, within the 0.1 dB allowed, and leave
the ratio, both EVMs and the supply unchanged. vga_ota's own transconductance falls by
0.3 % on its bench (tt_27 and ss_125), from the pmos switches on its gates.

### Crossings

`make core-crossings` runs the wake-up bench too, in plain ngspice with the corner
libraries chosen on their own (run of 23 December 2026, commit 62db443).

| Case | Cold (ns) | After 5 ns (ns) | After 20 ns (ns) | Against .ac |
|---|---|---|---|---|
| mos_ss, res_bcs, cap_bcs, -40 C | 24.1 | 17.4 | 19.1 | -2.13 % |
| mos_ss, res_bcs, cap_bcs, 125 C | 26.7 | 22.4 | 24.2 | -2.09 % |
| mos_ff, res_wcs, cap_wcs, -40 C | 32.0 | 24.8 | 26.7 | -2.20 % |
| mos_ff, res_wcs, cap_wcs, 125 C | 28.3 | 24.2 | 26.1 | -2.14 % |

Every case holds 40 ns. Fast transistors with high rppd at -40 C are the slowest
(32.0 ns), slower than any of the seven corners at 1.2 V but ss_m40 and ss_125; the
cause was not run down.

## Crossings

Outside CI, at the corner's level code. The low-supply runs are
`signoff sim signoff/modulator.toml core_states --corner ss_m40 --at vdd=1.08` (and
ff_125), and the crossings of passives against transistors are `make core-crossings`
(plain ngspice, bench/core_crossing.tcl), both of 23 December 2026 on commit 5bfce48,
before the feed switches, which cost 0.07 dB of gain at each of the seven corners. These
cases were not run again with them.

| Case | Code | Ratio | 8-PSK EVM (%) | 16-QAM EVM (%) | Gain (dB) | Supply (mA) |
|---|---|---|---|---|---|---|
| ss_m40 at 1.08 V | 7 | 2.677 | 3.51 | 3.58 | -8.34 | 6.07 |
| ff_125 at 1.08 V | 8 | 2.670 | 3.41 | 3.67 | -7.95 | 9.50 |
| mos_ss, res_bcs, cap_bcs, -40 C | 7 | 2.681 | 3.56 | 3.53 | -4.23 | 8.93 |
| mos_ss, res_bcs, cap_bcs, 125 C | 7 | 2.682 | 3.57 | 3.52 | -6.66 | 10.16 |
| mos_ff, res_wcs, cap_wcs, -40 C | 7 | 2.686 | 3.62 | 3.47 | -5.74 | 7.54 |
| mos_ff, res_wcs, cap_wcs, 125 C | 8 | 2.673 | 3.45 | 3.63 | -8.01 | 8.47 |

Every case holds every core row. The lowest gain is -8.34 dB at ss_m40 and 1.08 V, and
the highest supply 10.16 mA with slow transistors and low rppd at 125 C, where the low
rppd raises the reference current. At 1.08 V the TIA's common-gate devices, their sinks
and the pmos loads keep about 0.1 V or more of drain-source voltage above saturation
(plain ngspice, ss_m40 and ff_125).

## Comparisons

### Gain against the plan's Gain estimate

At tt_27 the plan's table gives one vector -9.8 dB with Rf of 450 ohm, so about -6.8 dB
for large I and large Q. core_gain_db is -5.59 dB, 1.2 dB above it, and one vector alone
(the mean I vector of the states file over the voltage at in_ip) is -8.60 dB. The
agreement is within 1.5 dB, but the two are different circuits: the plan's
path had one OTA on the summing node and the shunt TIA, which on the core gives -12.6 dB
for the row (finding F22). The common-gate TIA wins back that loss, so the plan's
figure and the core's agree only because the plan left out a loss that the core's TIA
then removed. The large-large state is the I and Q vectors at 90 degrees and equal size,
so it reads 3.01 dB above one vector, as the plan assumes.

### Gain from a second deck

bench/study/core_gain.sp (`make study`, plain ngspice) drives in_ip alone, with the
other three inputs in 50 ohm, and takes the gain of one large vector straight from the
.ac result. It gives -8.64 dB at tt_27 and -9.55 dB at mos_ff, 125 C against -8.60 and
-9.51 dB for the I vector that bench/evm.tcl fits from the states file of the same
corner, 0.04 dB apart. The states bench drives Q as well, and the cause of the
difference was not run down.

### Supply current against the budget

From the study deck bench/study/core_supply.sp (`make study`, plain ngspice), which puts
each block on its own ammeter. Its totals agree with core_supply_ma within 5 uA.

| Block | Budget, typical | tt_27 | Off by | Budget, ff_125 | ff_125 |
|---|---|---|---|---|---|
| OTA I | 1.95 mA | 1.947 mA | -0.1 % | 2.38 mA | 2.377 mA |
| OTA Q | 1.95 mA | 1.947 mA | -0.1 % | 2.38 mA | 2.377 mA |
| TIA | 3.0 mA | 3.690 mA | +23 % | 4.6 mA | 4.580 mA |
| bias reference | 0.75 mA | 0.748 mA | -0.3 % | 0.9 mA | 0.899 mA |
| level drivers (the budget's line also holds both buffers) | 0.2 mA | 0.228 mA | +14 % | 0.3 mA | 0.273 mA |
| quads | none | 0.000 mA | | none | 0.000 mA |
| total without the ladder | 7.85 mA | 8.561 mA | +9 % | 10.55 mA | 10.506 mA |

Every line is within 30 %. The TIA's line was written for a shunt stage of 1.5 mA a side.
It now holds the shunt stages at 1.27 mA a side, the common-gate stages at 0.50 mA a side
and 0.15 mA of bias, so the wrong step was the TIA's topology, not its current. The
drivers alone already use more than their shared line, which leaves nothing for the
buffers (noted on level_driver_quad in signoff/pending). At ff_125 the core draws
10.51 mA against its own row of 11 mA.

### Power-down

The same study deck with en low gives 3.06 uA for the core at ff_125: the level drivers
1.02 uA (finding F21), the TIA 0.51 uA, the bias reference 0.49 uA, each OTA 0.48 uA and
both quads 0.08 uA. The quads' only path is their inverters, because the AC coupling on
both sides breaks the DC stack of the plan's finding M3. The powerdown bench of the whole
modulator is not built yet.

## Fault

The fault quarter_switch (tests/faults/quarter_switch.patch) draws the straight switch
from in_p to sum_p at a quarter of its width, 5 um. In the same signoff run the 16-QAM
EVM rose from 3.46 to 3.62 % to 9.62 to 11.33 % over the seven corners (11.33 % at
ss_125), so spec:core_evm_16qam catches it at every corner. It moves to the locked
evm_16qam row when the modulator's states bench exists.
