# Bias reference

The cell `bias_reference` feeds every tail, mirror and level tap of the block from one
reference current, starts it from a kick when `en` rises, and gives the block a wake
window for its level drivers and feed switches. It is proved on its
schematic, netlist/bias_reference.spice, and listed in signoff/modulator.toml with
`layout = ""` until it is drawn. Its bench is bench/bias.sp.

## Circuit

The reference current is the sum of two self-biased loops of 10 uA each at tt_27.

- A constant-gm loop: M1 (1/0.5 um) and M2 (four times M1) with Rs of 10.5 kohm of
  rppd in M2's source, and a pmos mirror above them. Its current rises with
  temperature.
- A Vgs/R loop, the CTAT branch that the Bias reference section of the plan names:
  R3 (38.7 kohm of rppd) carries the gate-source voltage of M5 (2/0.5 um), and M6 closes
  the loop. Its current falls with temperature.

Five pmos copies of each loop feed the master diode, 100 uA at tt_27, so that its line,
which carries every sink, charges quickly. Every sink is a 2/1 um unit or a multiple of
it at 20 uA a unit. The tails are sourced from a pmos line whose diode runs at 200 uA,
each tail output the same size as that diode (40/1 um). The levels come from one rppd
divider, 0.91 and 5/24 of vdd. The input level was first 5/6 of vdd (1.0 V) and was
raised to 1.09 V for the headroom of the OTA's tails at hot corners (finding F15,
doc/vga_ota.md).

The kick is a pulse of 8.4 to 12.6 ns from `en` rising at the seven corners, from an
rppd and cap_cmim delay. It
does two things:

- It powers a detector on each loop's pmos line, which pulls that line down while it is
  above about 0.8 V. The loop is seeded below its operating point and climbs the rest
  of the way by itself. The detector's first stage runs whenever the cell is enabled, so
  its output does not swing when the kick ends and kick the loops (an earlier version did,
  by 4 %).
- It doubles each OTA's tail current for its length, into a second diode the size of
  an ota_tails tail, both switched at their sources, so the tail line charges at twice
  the current and settles at the same voltage (review finding F6).

Both the kick and the wake window come from an rppd and cap_cmim delay gated with
the buffered en, and an nmos on each delay node empties it as soon as en falls. Without
it the kick's delay only discharged through its 30 kohm (about 11.5 ns), so a power-down
of 5 ns left it charged, no kick came and the reference stayed off (review finding W2;
the cell as built shows the same with that nmos removed, and the fault bias_restart
plants exactly that). The bench now powers the cell down for 5 ns and for 20 ns after it
has settled, and every restart starts no later than the cold start.

The wake window is high from `en` rising until a delay of about twice the kick's crosses
the inverter threshold. Its complement `wakeb` is the NAND's own output, so that it leads
`wake` when the window closes; the level drivers buffer it on their own switched supplies
(doc/level_driver.md), which keeps the gates here small. Loaded by both drivers, the
window closes 16.2 to 24.9 ns after `en` at the seven corners.

The levels come from one rppd divider, 0.91 and 5/24 of vdd, now exported as the taps
`cm_tap` and `quad_tap` for the two level drivers. Its top switch is two pmos of 4 um in
series, so that the drivers' copies of the divider can scale it exactly.

In power-down every pmos line is pulled to vdd and every nmos line and both taps to
vss. Each nmos whose drain then sits at vdd (M2, M6, the master diode and the tail
feeder) has an off switch in series. Without them, the tail feeder alone leaked 0.79 uA
at ff_125. The master's and the feeder's switches both drop 3.0 mV at tt_27, so the ratio
between them holds. Every sink also has an off switch at its drain, because in the block
the OTA's replica pull-up and the loads' floating drains put vdd there. Without them one
OTA drew 1.33 uA at ff_125 with en low (finding F16). The drain switches drop about
0.1 V, which the sinks' headroom allows.

## Outputs

Design values at tt_27 and 1.2 V. The figures are from `signoff run
signoff/modulator.toml` on the schematic (run of 22 December 2026, after the drain
switches and the new vcm), the sinks held at 0.6 V and each tail output into an
extracted ota_tails.

| Port | Kind | Design | tt_27 | Range over the seven corners |
|---|---|---|---|---|
| tail_i, tail_q | sourced into each OTA's tail diode | 200 uA | 194.8 uA | 170.0 to 234.5 uA |
| steer_i, steer_q | sunk from each OTA's steering replica | 200 uA | 200.4 uA | 174.4 to 241.1 uA |
| tia | sunk from the TIA's pmos load diode | 50 uA | 50.8 uA | 44.7 to 60.6 uA |
| buf_i, buf_q | sunk, the bias of each class-AB buffer; their mean is the reference figure | 20 uA | 19.9 uA | 17.3 to 24.0 uA |
| shift_ip, shift_in, shift_qp, shift_qn | sunk through each active-inductor load's Rg | 20 uA | 19.9 uA | 17.3 to 24.0 uA |
| cm_tap | divider tap of the input common-mode level, for level_driver_cm | 1.09 V | 1.093 V | 1.091 to 1.096 V |
| quad_tap | divider tap of the quad channel level, for level_driver_quad | 0.25 V | 0.252 V | 0.2516 to 0.2540 V |
| wake, wakeb | the wake window and its complement, loaded by both drivers | 20 ns | 20.1 ns | 16.2 to 24.9 ns |

The steering replica runs at 200 uA into 1:1 diodes the size of a tail (review finding
F4), not at the 50 uA that the issue for this cell names. The cell draws 747 uA from its
own supply at tt_27 (tails, master, loops and divider), and the sinks draw 571 uA more
through the cells they feed. That is about 1.0 mA above the 0.3 mA that the Supply
current budget of the plan gives this line. Because the reference rises only 21 % to
ff_125 instead of 52 %, the typical total can reach about 10 mA before ff_125 reaches
the 12 mA row, so the typical target of 7.9 mA in the plan has room for it.

## Corner table

From `signoff run signoff/modulator.toml` on the schematic (the CI run of 23 December
2026 on a clean clone of commit a526c8e, after the reset of both delays, the wake window
and the stacked divider switch). The reference current is the mean of the two buffer
sinks. The taps did not move from the table of the run before; the levels themselves
are now in doc/level_driver.md.

| Corner | Reference (uA) | Start-up (ns) | Within 1 % (ns) | Tail wake (ns) | Restart after 5 and 20 ns (ns) | Kick (ns) | Window, unloaded (ns) | Power-down (uA) | Sinks off (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 19.91 | 3.69 | 4.87 | 12.19 | 3.42, 3.49 | 10.7 | 18.9 | 0.0032 | 0.0010 |
| tt_m40 | 18.99 | 4.85 | 8.94 | 10.95 | 5.06, 5.02 | 10.7 | 18.8 | 0.0010 | 0.0000 |
| tt_125 | 21.58 | 10.18 | 16.10 | 11.18 | 9.98, 10.10 | 11.0 | 19.4 | 0.1372 | 0.0546 |
| ff_m40 | 21.06 | 5.22 | 8.89 | 9.03 | 5.30, 5.29 | 8.7 | 15.2 | 0.0038 | 0.0002 |
| ff_125 | 24.03 | 9.90 | 15.35 | 11.24 | 9.85, 9.90 | 9.0 | 15.8 | 0.4905 | 0.2043 |
| ss_m40 | 17.25 | 3.87 | 7.22 | 13.55 | 3.51, 3.55 | 12.8 | 22.7 | 0.0003 | 0.0000 |
| ss_125 | 19.62 | 11.62 | 18.18 | 11.41 | 11.18, 11.33 | 13.2 | 23.3 | 0.0420 | 0.0078 |
| row | 14 to 28 | at most 5 | | at most 10 | at most 1 later than start-up | | | at most 0.5 | at most 0.3 |

Start-up is the time from `en` rising until the reference stays within 10 % of its final
value, and each restart is the same time from `en` rising again after 5 ns or 20 ns of
power-down (row bias_restart, at most 0.21 ns later than the cold start, at tt_m40).
The window here is unloaded; with both drivers on it it is 0.4 to 2.2 ns longer. Sinks off is the leakage of all nine sinks with en low and vdd on their drains,
the row bias_sink_leakage. Tail wake is the time from that moment until a tail unit of the extracted
ota_tails stays within 1 % of its final current.

### Rise from tt_27 to ff_125

The reference rises from 19.91 uA at tt_27 to 24.03 uA at ff_125, by 21 %. (Before the
sinks had drain switches it read 20.52 and 24.47 uA, because the buffer sinks sat at
0.6 V of drain instead of about the master's 0.49 V.) The
constant-gm loop alone rises from 9.41 uA to 15.2 uA, by 61 %, and the Vgs/R loop falls
from 9.79 uA to 7.01 uA (plain ngspice, each loop's resistor voltage over its resistor
at the corner's sheet resistance, mos_tt 27 C and mos_ff 125 C with res_bcs). The plan
measured 52 % for a beta multiplier alone. So the CTAT branch is in the cell, and with
it the rise is well under the 40 % that the plan sets. Over all seven corners the
reference stays between 0.87 and 1.21 times its value at tt_27, inside the row's 0.7
to 1.4.

## Hand calculation at tt_27

In strong inversion the constant-gm loop carries

    I = 2 (1 - 1/sqrt(K))^2 / (K' (W/L)1 Rs^2)

with K = 4, (W/L)1 = 2 and Rs = 260 ohm x 20.2/0.506 + 2 x 70 ohm = 10.5 kohm. K' of a
1/0.5 um sg13_lv_nmos, from the slope of the square root of its drain current between
0.45 and 0.75 V of gate voltage at 0.6 V of drain (plain ngspice, mos_tt, 27 C), is
240 to 281 uA/V2, so take 270 uA/V2. Then

    I = 2 x 0.25 / (270e-6 x 2 x 1.1025e8) = 8.4 uA

against 9.41 uA simulated, 12 % more. M1 sits near the edge of moderate inversion
(0.457 V of gate voltage), where the square law reads a little low. The comparison
would catch a factor of 2 in the resistor, the device ratio or the mirror.

## Mismatch

`signoff sim signoff/modulator.toml bias --corner tt_27 --schematic --samples 40`, with
the fixed seeds of signoff (run of 22 December 2026, after the drain switches of the
sinks; ota_tails on its schematic there).

| Figure | Nominal | 40 samples | Sigma |
|---|---|---|---|
| reference | 19.91 uA | 16.60 to 21.90 uA | 1.08 uA, 5.4 % |
| tail_i against tail_q | 0 % | -0.94 to +0.97 % | 0.38 % |
| vquad | 0.2521 V | 0.2504 to 0.2541 V | 1.0 mV |
| vcm | 1.0934 V | 1.0906 to 1.0951 V | 1.0 mV |
| start-up | 3.55 ns | 3.07 to 4.30 ns | 0.30 ns |
| tail wake | 12.1 ns | 10.4 to 14.7 ns | 0.77 ns |

Every sample keeps the reference inside 0.7 to 1.4 of its design value. The tail outputs
of the two OTAs differ by 0.38 % sigma (0.41 % in the run before the drain switches, whose
extra devices change the draws). The OTA gain follows its tail current, so this alone
takes nearly the whole 0.4 % of I against Q gain sigma that the EVM budget allows
(finding F14). Four times the area of each tail output would halve it, at four times the
capacitance on the pmos line of the tails.

## Crossings outside CI

Plain ngspice with bench/bias.sp, the kit's corner libraries chosen one by one (run of
22 December 2026).

| Case | Reference (uA) | Tail (uA) | vquad (V) | vcm (V) | Power-down (uA) | Sinks off (uA) | Start-up (ns) | Tail wake (ns) |
|---|---|---|---|---|---|---|---|---|
| mos_ss, res_wcs, cap_wcs, -40 C, 1.08 V | 14.95 | 145.7 | 0.2268 | 0.9816 | 0.0001 | 0.0000 | 5.15 | 12.48 |
| mos_ff, res_bcs, cap_bcs, 125 C, 1.08 V | 22.59 | 216.2 | 0.2290 | 0.9835 | 0.454 | 0.193 | 9.54 | 11.19 |
| mos_ss, res_bcs, cap_bcs, -40 C | 21.54 | 209.6 | 0.2519 | 1.0900 | 0.0002 | 0.0000 | 4.25 | 7.99 |
| mos_ss, res_bcs, cap_bcs, 125 C | 24.96 | 237.2 | 0.2525 | 1.0870 | 0.041 | 0.008 | 11.05 | 11.02 |
| mos_ff, res_wcs, cap_wcs, -40 C | 16.76 | 168.2 | 0.2525 | 1.0990 | 0.0031 | 0.0002 | 6.03 | 11.49 |
| mos_ff, res_wcs, cap_wcs, 125 C | 18.81 | 186.6 | 0.2533 | 1.0980 | 0.476 | 0.204 | 9.53 | 9.28 |

The levels are fractions of vdd, so at 1.08 V they sit at 0.227 and 0.98 V, where the
OTA's stack is set (doc/vga_ota.md). vcm reaches 1.099 V with fast transistors and high
rppd, 1 mV under the 1.1 V that bias_cm_level holds at 1.2 V. At ss_m40 and 1.08 V the
tail outputs lose headroom: 145.7 uA is 9.7 times the reference against 9.9 times at
1.2 V.
The reference stays inside 0.7 to 1.4 of its design value in every crossing.

## What is open

Each of these is in signoff/pending with its figure.

- Start-up misses 5 ns at the hot corners, 9.5 to 11.3 ns at tt_125, ff_125 and
  ss_125, and just misses it at ff_m40 (5.19 ns). There the detector lets the pmos lines go near 0.7 V, where the loops still
  carry little current, and they climb the rest by themselves in 7 to 9 ns. Three
  versions were tried: a detector on the nmos side with a strong pull-down started in
  1.5 ns but overshot to twice the current and took 11 ns to come back; a detector on
  the pmos line powered by the kick seeded cleanly but kicked the loops by 4 to 12 %
  when the kick ended; a lower threshold oscillated, and a higher one left the loops
  unstarted at five corners. The kept version meets 5 ns at tt_27, tt_m40 and ss_m40.
- Tail wake misses 10 ns at six corners (8.9 to 13.3 ns), with the boost. The boost ends
  with the kick, and the rest of the settling is the tail line's own, fed from the pmos
  line of the tails; which of the two sets the time was not taken further.
- The levels used to come straight from the divider of about 60 kohm, and with the
  plan's feeds and coupling capacitors on them vcm took 291 ns and vquad 521 ns to come
  within 1 % (finding F11). They now come from the level drivers, doc/level_driver.md.
- The power-down current at ff_125 is 0.490 uA against 0.5 uA, 2 % of margin (0.476 uA
  before the window's gates were added), and the sinks leak 0.204 uA more with vdd on
  their drains.
- The tail outputs differ by 0.38 % sigma between I and Q (F14), nearly the whole I
  against Q gain allowance of the EVM budget.
- The cell is not drawn yet, so every bias row is also pending on its layout.
