# Control path

The trim ladder and the two class-AB buffers set the small-state levels b2 and b3 of the
modulator. `trim_ladder` is an rppd string from vdd to vss that gives the reference level
vref and sixteen taps 20 mV apart, and a 16:1 transmission-gate tree, decoded from t0 to
t3, picks the tap that feeds both buffers. Buffer I drives b2 and buffer Q drives b3,
each into the gate of one steering replica. vref goes straight from the string to both
replicas. The path is duty-cycled with the rest of the block: in power-down the string is
cut from vdd, the taps fall to vss and each buffer pulls its output to vss.

Both cells are proved on their schematics (netlist/trim_ladder.spice and
netlist/class_ab_buffer.spice) and are listed in signoff/modulator.toml with
`layout = ""` until they are drawn.

## Ports

`trim_ladder`:

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | input | 1 enables the ladder, 0 cuts the string |
| t0, t1, t2, t3 | input | trim code, t3 the MSB |
| tap | output | the selected level, vdd*(5/24 + (code - 7.5)/60), to both buffers |
| vref | output | 5/24 of vdd, to both steering replicas |

`class_ab_buffer`:

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | input | 1 enables the buffer, 0 is power-down |
| in | input | the level to follow, from the ladder's tap |
| out | output | b2 or b3 |
| bias | input | 20 uA sunk by the bias reference (buf_i or buf_q) |

## Trim ladder

The string has sixty units of 400 ohm (rppd 2/2.82 um), 24 kohm and 50 uA in all: five
below tap 0, one for each of the fifteen steps and forty above tap 15. vref sits halfway
between taps 7 and 8, where that step is made of two halves of two parallel units each,
so every part of the string uses the same unit. The design levels are vdd times
(5/24 + (code - 7.5)/60), 0.1 V at code 0 to 0.4 V at code 15 at 1.2 V, with vref at
0.25 V.

A pmos of 12/0.13 um cuts the string from vdd. It carries the 50 uA with about 8 mV
across it, so every level sits 0.7 % below its design value. One step from the resistor
ratio is 1.2 V * 400/24000 = 20.0 mV, and less the 0.7 % of the cut it is 19.86 mV, the
step that the ladder bench measures at tt_27.

The tree has four levels of transmission gates (1/0.13 um nmos and pmos), t0 at the
leaves. The code inverters run on the string's switched supply, so the cut pmos turns them off
in power-down too. At 0.1 to 0.4 V the nmos of each gate does the work.

Levels at tt_27 (ladder bench):

| Code | 0 | 7 | 8 | 15 | vref |
|---|---|---|---|---|---|
| Level (V) | 0.0993 | 0.2383 | 0.2582 | 0.3972 | 0.2483 |
| Design (V) | 0.1000 | 0.2400 | 0.2600 | 0.4000 | 0.2500 |

## Class-AB buffer

The buffer is a unity-gain follower with complementary input pairs, so its input range
covers both rails. The pmos pair (8/0.5 um) and the nmos pair (4/0.5 um), each on a tail of
about 20 uA, fold into a cascode summing stage: fixed pmos sources of 20 uA at the top
and an nmos mirror at the bottom, driven from the left branch. A floating class-AB control
(one pmos and one nmos between the two output gates, each biased from a replica of an
output device under a replica of itself) sets the quiescent current of the 4/0.5 um pmos
and 2/0.5 um nmos output devices. Each output gate has a Miller capacitor of 0.15 pF with
a 10 kohm nulling resistor. At tt_27 the loop has 68 dB of gain, 74 MHz of unity-gain
bandwidth and 75 deg of phase margin with a 0.1 pF load, and at least 65 deg at every
corner with 20 uA or 24 uA of bias (plain ngspice, loop broken at the feedback input).

The cascode gates come from a replica of each cascode standing on 50 kohm of rppd, so the
folding nodes sit about 0.2 V from their rails at every corner. In power-down the bias
line, the class-AB gates and the output gates are pulled to their off rails, the output
to vss, and both cascode lines to the far side, with their resistors switched off. At
enable the replica diodes then bring the cascode lines in at once, instead of through
50 kohm. Parking the cascode lines and raising the class-AB gate stacks to 10 uA took the
wake-up at the top of the trim range from 13 to 20 ns to 11 to 13 ns over the corners
(plain ngspice, ideal bias step at enable, 0.1 pF load). Shortening the cascodes from
L = 1 um to 0.5 um, which quarters the capacitance of their lines, then took the buffer
bench's settling at ff_125 from 24.8 to 20.2 ns and the ladder's b2 and b3 at ff_125 from
26.1 to 16.9 ns (signoff sim).

### Quiescent current

The branches follow from the 20 uA of the reference by the mirror ratios. The output stage
follows from the translinear loop of the class-AB control, which gives about 40 uA in weak
inversion; it runs in moderate inversion and takes 15 uA.

| Branch | Hand (uA) | Measured at tt_27 (uA) |
|---|---|---|
| bias diode | 20 | 20.0 |
| pmos tail | 20 | 17.4 |
| two folding sources | 40 | 36.2 |
| nmos line, both cascode lines | 15 | 14.7 |
| class-AB gate stacks | 20 | 14.3 |
| output stage | 40 | 15.3 |
| total | 155 | 117.8 |

The measured column is plain ngspice with an ideal 20 uA bias sink and the input at code
7, the total also the buffer bench's 117.4 uA at tt_27 (signoff run). The total is 24 %
below the hand value, inside the 30 % that the supply comparisons use. The pmos class-AB
stack carries 5.6 uA instead of 10 uA, because its sink runs out of drain voltage at the
gate level of the floating pmos (about 0.06 V), and the output stage is far below its
weak-inversion estimate. The supply budget gave each buffer 50 uA at tt_27 (finding F27).

## Benches

### buffer

bench/buffer.sp holds bias_reference, one buffer on the reference's buf_i sink and one
steering replica (ota_steer on the reference's steer_i) with 20 fF of wiring as its load.
The buffer has its own supply ammeter. The deck prints the quiescent current and offset at
code 7, sweeps the input from vss to vdd for the tracking error from 0.1 V to 0.1 V below
vdd and the rail gap at both ends, and prints the supply current and output level with en
low and the input at vss. Two transients of 320 ns, at code 7 and at the top of the trim
range (vdd/3), start from power-down with en low for 5 ns at 100 ns and for 20 ns at
200 ns. A last transient steps the input from vss to the top of the trim range with the
buffer enabled. bench/buffer.tcl measures the settling of each enable to 1 % of the final
value, as the levels bench does, and the slew from 20 % to 80 % of the step.

| Row | Figure | Limit |
|---|---|---|
| buffer_rail_gap, buffer_tracking, buffer_quiescent | the specification's rows | 50 mV, 10 mV, 200 uA |
| buffer_slew | 20 % to 80 % after the step | at least 16 V/us |
| buffer_settle | worst enable of both transients to 1 % | at most 30 ns |
| buffer_restart | restart settling less cold settling | at most 1 ns |
| buffer_power_down | supply current with en low | at most 0.3 uA |
| buffer_off_level | output with en low | at most 10 mV |
| buffer_offset_mismatch | offset at code 7, sigma of 40 samples (buffer_offset bench) | at most 2 mV |

The slew limit is the least that the wake-up budget allows: b2 and b3 must be within 1 %
30 ns after enable and the reference takes 5 ns, so the top of the trim range (0.4 V)
must be covered in 25 ns. The slew is taken from an input step with the buffer awake,
because at enable the output wobbles while its bias lines come up, and a measure over the
wake-up followed those lines rather than the tail current. The settling rows include the
real reference's start, which took up to 11.6 ns at ss_125 with the first version of
the bias reference (finding F10) and takes at most 4.34 ns with the second; the tables
below are from runs on the first version.

bench/buffer_offset.sp holds the buffer alone on an ideal 20 uA sink and prints its offset
at code 7, so that the 40 mismatch samples cost one operating point each.

### ladder

bench/ladder.sp holds the ladder, both buffers on their tap and both steering replicas on
b2, b3 and vref. Ideal sinks proportional to en stand for the reference's 20 uA and
200 uA outputs, so the path sees its bias at enable and the 5 ns of the reference's start
are left over. The deck writes the tap, vref and supply current of all sixteen codes from
operating points, the supply current with en low, and a transient of 720 ns: the enables
of the buffer bench at code 7, then code changes 7 to 8 (all four bits), 8 to 0, 0 to 15 and
15 to 7. bench/ladder.tcl takes the steps, the errors against the level file and the
settling of the tap, vref, b2 and b3 after each enable and of the tap after each change.
It fails if the tap or vref does not end where the operating point of its code puts it,
so a tree stuck on the old tap cannot pass as settled.

| Row | Figure | Limit |
|---|---|---|
| ladder_step_min, ladder_step_max | steps between neighbouring codes | 10 to 25 mV |
| ladder_level_error | every tap and vref against the level file | at most 5 mV |
| ladder_wake | tap and vref to 1 % after each enable | at most 30 ns |
| ladder_path_settle | b2 and b3 to 1 % after each enable | at most 25 ns |
| ladder_path_settle_low_supply | the same at ss_m40 and ff_125, 1.08 V | at most 25 ns |
| ladder_code_settle | tap to 1 % after each change | at most 30 ns |
| ladder_supply | worst code | at most 60 uA |
| ladder_power_down | supply current with en low | at most 0.3 uA |

The largest step is 1.1 % of ratio, the trim LSB of the EVM budget, at the OTA's steepest
0.043 % per mV (vga_ota_step). The least step is half the design step, so the codes stay
monotonic and distinct.

## Corner tables

From `signoff run signoff/modulator.toml` on the schematics, in `bash .ci/run` on a clean
clone of commit 2414042 (23 December 2026).

Buffer:

| Corner | Quiescent (uA) | Tracking (mV) | Rail gap (mV) | Offset at code 7 (mV) | Settle (ns) | Restart (ns) | Slew (V/us) | Power-down (uA) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 117.4 | 0.61 | 3.58 | -0.10 | 20.1 | -0.66 | 75.8 | 0.0025 |
| tt_m40 | 107.9 | 0.29 | 2.04 | -0.24 | 19.3 | 0.24 | 70.4 | 0.0007 |
| tt_125 | 135.2 | 3.10 | 9.85 | 0.67 | 21.9 | -0.67 | 76.9 | 0.074 |
| ff_m40 | 127.7 | 0.41 | 2.90 | 0.00 | 14.3 | -0.05 | 99.9 | 0.0027 |
| ff_125 | 159.2 | 6.09 | 14.20 | 1.82 | 20.2 | -0.37 | 99.6 | 0.229 |
| ss_m40 | 91.8 | 0.52 | 1.22 | -0.51 | 23.8 | 0.42 | 48.2 | 0.0002 |
| ss_125 | 115.5 | 1.81 | 6.69 | -0.10 | 27.4 | -0.87 | 59.1 | 0.025 |
| row | at most 200 | at most 10 | at most 50 | | at most 30 | at most 1 | at least 16 | at most 0.3 |

The output sits at most 0.0044 mV above vss with en low. Every row holds at every corner
but the offset over samples (below). The hot corners set the tracking error, where the
nmos pair starts to conduct near 0.1 V and its tail is still in triode.

Ladder:

| Corner | Least step (mV) | Level error (mV) | Tap, vref wake (ns) | b2, b3 (ns) | Code change (ns) | Supply (uA) | Power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 19.86 | 2.78 | 16.3, 15.7 | 17.0 | 8.4 | 49.7 | 0.0005 |
| tt_m40 | 19.87 | 2.56 | 15.7, 14.9 | 15.0 | 8.4 | 49.9 | 0.00003 |
| tt_125 | 19.85 | 2.97 | 16.7, 16.2 | 19.2 | 9.3 | 49.2 | 0.037 |
| ff_m40 | 19.89 | 2.27 | 14.0, 13.6 | 15.0 | 7.0 | 54.9 | 0.0002 |
| ff_125 | 19.87 | 2.60 | 14.9, 14.6 | 16.9 | 8.1 | 54.3 | 0.152 |
| ss_m40 | 19.86 | 2.72 | 17.2, 16.3 | 16.7 | 10.3 | 45.7 | 0.00001 |
| ss_125 | 19.84 | 3.18 | 18.7, 17.8 | 21.3 | 10.8 | 45.0 | 0.013 |
| row | at least 10 | at most 5 | at most 30 | at most 25 | at most 30 | at most 60 | at most 0.3 |

The largest step is within 0.003 mV of the least at every corner. The level error is the
cut pmos's drop at code 15. The tap and vref take 14 to 19 ns to settle after enable,
although the string and the tree alone would settle in about 6 ns (8 kohm into about
0.16 pF of pair gates): the buffers' input pairs
kick the tap while the buffers start, and vref moves with it because it is only 200 ohm
up the string. With vref's loads moved to an ideal source the tap still took 14 to 20 ns
and vref 14 to 17 ns (signoff sim of a copy of the bench, with the buffer before its
cascodes were shortened), so the steering replicas are not the cause (finding F28).

## Mismatch

The buffer's offset at code 7 spreads by 6.82 mV sigma over the 40 samples at tt_27
(buffer_offset bench, same run), against the 2 mV of the plan. The plan took 2 mV because
the offset moves the ratio by about 0.03 % per mV. At the vga_ota bench's 0.029 to
0.036 % per mV the 6.8 mV give about 0.23 % of ratio sigma per vector, which adds to the
core's 0.46 % (finding F17) in quadrature. The row is listed in signoff/pending.

Runs of the offset bench over 40 samples at tt_27 (signoff sim of a scratch
configuration, on the buffer before its cascodes were shortened) with the devices that set
it changed one group at a time:

| Version | Offset sigma | What else changed |
|---|---|---|
| as built: bottom mirror 3/0.5 um, pairs 8/0.5 and 4/0.5 um | 6.7 mV | |
| bottom mirror 64 times the area | 2.3 mV | |
| both pairs 64 times the area | 4.7 mV | |
| bottom mirror 4/2 um, its cascode line raised | 2.9 mV | tracking -10.6 mV at ss_125 and 0.1 V |
| that, with pairs 16/1 and 8/1 um and mirror 6/3 um | 1.8 mV | phase margin 45 deg at ff_125; with 0.21 pF of Miller capacitance 60 deg, but wake-up at code 7 4 to 8 ns slower with an ideal bias step |
| bottom mirror degenerated by about 3.7 kohm | 3.9 mV | tracking -12.6 mV at ss_125 and 0.1 V |

The bottom mirror carries the left branch's current and the pmos pair's (over 20 uA at
tt_27) on 1.5 um2, so its current mismatch dominates, and the pairs come next. Each larger
version cost either the tracking row at ss_125, where the mirror then runs out of drain
voltage, or wake-up time that the control_settling row of the whole block cannot spare.
Lowering the current through the mirror while keeping the slew is the next step.

## Crossings

Outside CI, at 1.08 V with `signoff sim signoff/modulator.toml buffer --corner ss_m40 --at
vdd=1.08` (and ff_125, and the ladder bench), 23 December 2026:

| Case | Buffer settle (ns) | Slew (V/us) | Tracking (mV) | Quiescent (uA) | b2, b3 (ns) | Code change (ns) |
|---|---|---|---|---|---|---|
| ss_m40 at 1.08 V | 29.6 | 33.0 | 1.27 | 71.3 | 30.2 | 18.0 |
| ff_125 at 1.08 V | 22.6 | 81.1 | 4.31 | 139.7 | 18.3 | 9.0 |

At 1.08 V the tracking error is taken from 0.1 V to 0.98 V. At ss_m40 and 1.08 V the path from
enable to b2 and b3 takes 30.2 ns against 25 ns, because the buffers start more slowly
at low supply; it is kept as the row ladder_path_settle_low_supply and listed
(finding F26). The buffer alone settles in 29.6 ns there, within its 30 ns.

The crossings of passives against transistors run in `make check`
(tests/test_buffer_crossings.tcl and tests/test_ladder_crossings.tcl, plain ngspice) and
hold every row of the two benches without samples.

| Case | Buffer settle (ns) | Slew (V/us) | Tracking (mV) | Quiescent (uA) | b2, b3 (ns) | Level error (mV) | Ladder supply (uA) |
|---|---|---|---|---|---|---|---|
| mos_ss, res_bcs, cap_bcs, -40 C | 18.9 | 68.4 | 0.87 | 111.0 | 19.3 | 3.26 | 54.8 |
| mos_ss, res_bcs, cap_bcs, 125 C | 26.4 | 81.3 | 1.85 | 139.3 | 21.8 | 3.84 | 54.1 |
| mos_ff, res_wcs, cap_wcs, -40 C | 19.6 | 68.8 | 0.40 | 103.9 | 15.7 | 1.90 | 45.8 |
| mos_ff, res_wcs, cap_wcs, 125 C | 22.4 | 69.1 | 6.87 | 129.8 | 16.6 | 2.16 | 45.2 |

## Faults

tests/faults/buffer_tail.patch draws both input-pair tails at a fifth of their width. It
has four entries: buffer_tail_slew and buffer_tail_settle here, buffer_tail_wake and
buffer_tail_control on the block's wakeup bench (the modulator's document). Each entry
reruns one corner, the corner where the fault shows most, on an own row with the same
figure and limit as the row it stands for; buffer_slew and buffer_settle still hold all
seven corners on the design.

The buffer bench with and without the fault, `signoff sim signoff/modulator.toml buffer
--samples 0` on a copy of the working tree after the cuts of the cell benches (the
restarts watched for 50 ns, a 100 ps step, the slew step at 2 ns), with the patch applied
and on a clean copy, on 24 December 2026:

| Corner | Slew without, V/us | Slew with the fault | Settle without, ns | Settle with the fault |
|---|---|---|---|---|
| tt_27 | 75.3 | 17.9 | 17.7 | 40.5 |
| tt_m40 | 70.1 | 16.8 | 18.1 | 43.1 |
| tt_125 | 75.7 | 18.3 | 16.4 | 37.5 |
| ff_m40 | 98.0 | 22.5 | 13.5 | 29.9 |
| ff_125 | 96.6 | 23.4 | 15.2 | 29.2 |
| ss_m40 | 48.1 | **12.0** | 22.1 | **54.0** |
| ss_125 | 58.9 | 14.5 | 20.9 | 48.1 |

The faulted buffer slews slowest and settles latest at ss_m40, so both entries fail a
row at ss_m40: buffer_tail_slew on buffer_slew_at_ss_m40 (at least 16 V/us; 12.0 V/us with
the fault) and buffer_tail_settle on buffer_settle_at_ss_m40 (at most 30 ns; 54.0 ns).
Both rows fail with the fault in the runs above. At ff_125 and ff_m40 the faulted
settling, 29.2 and 29.9 ns, is within its 30 ns, so a fast corner would not have caught
buffer_tail_settle. Before the cuts (827cf0c's bench) the faulted ss_m40 figures were
12.4 V/us and 56.5 ns; the clean figures moved by at most 0.01 V/us and 0.006 ns.
