# Level drivers

The two level drivers bring the input common-mode level vcm (1.09 V) and the quad channel
level vquad (0.25 V) up from power-down within the wake window, and hold them at the
bias reference's divider taps afterwards. vcm feeds the four input gates of the two OTAs
through their 1.92 kohm feeds, and vquad feeds the four OTA output capacitors and the two
TIA input capacitors through 2 kohm feeds. While the window is open the feeds are shorted,
so each driver sees its whole load at once: about 4.4 pF on vcm and 12 pF on vquad.

The levels sit 0.11 V below vdd and 0.25 V above vss, where a source follower of the
other type has no room, so the two drivers are mirror images rather than two instances of
one cell: `level_driver_cm` is built on pmos output devices and `level_driver_quad` on
nmos ones. Both are proved on their schematics (netlist/level_driver_cm.spice and
netlist/level_driver_quad.spice) and listed in signoff/modulator.toml with `layout = ""`
until they are drawn. Their bench is bench/levels.sp with the measure script
bench/levels.tcl.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| en | input | 1 enables the driver, 0 is power-down |
| wakeb | input | the wake window's complement from bias_reference, low while the window is open |
| tap | input | the level's divider tap in bias_reference (cm_tap or quad_tap) |
| out | output | the level, vcm or vquad |

## Circuit

Each driver has an output stage, a way of setting its gate line from the tap, and a stiff
copy of the reference's divider that is joined to its output while the window is open.

The output stage of `level_driver_quad` is a flipped voltage follower: an input device of
4/0.5 um from the gate line to the output, 7 uA pulled into its drain (the fold), and a
sink device of 16/0.13 um driven from the fold through an nmos follower. The follower
lets the fold fall far enough to turn the sink off while the output is low. A follower
of 16/0.5 um on the gate line sits beside it and sources the load's charge when the
output falls. The gate line comes from an error amplifier that compares the tap with the
output of a half-size replica of the whole output stage, so the tap carries no current
and the output matches the replica's operating point exactly. A 0.2 pF capacitor on the
tap keeps the amplifier's pair from kicking the 10 kohm tap when the window closes.

`level_driver_cm` uses a pmos flipped voltage follower (input device 4/0.5 um, source
device 2/0.13 um) with a 14 uA standing sink at its output. Its gate line is a pmos replica
diode standing under the tap at half the input device's current, and a low-density pmos
source puts the same current back into the tap. The source device is sized so that the
fold sits near the gate line, so the input device works at the replica's drain voltage.

While the window is open each output is joined to a copy of the reference's divider at a
fifteenth (vcm) or a thirtieth (vquad) of its resistance, with switches fifteen or thirty
times as wide, so that the copy's node sits at the tap's fraction of vdd. The copy brings
the loads up and the output stage settles beside it. When the window closes, the top of
the copy is cut first (by wakeb itself), then the join opens and then the bottom is cut,
through gates on the driver's switched supply, so the output never sees a copy cut at its
bottom alone.

In power-down the bias resistors, the gate line and the output are pulled to their off
rails and the supply of each driver is cut by a series pmos (two in series in
`level_driver_cm`, whose source device is on in power-down).

### Why not a raised bias

The plan asked for a driver whose bias is raised while the window is open. Two such
versions were simulated and dropped (finding F19). Raising the whole bias tenfold moved
the gate line by the change in the input device's gate-source voltage when the window
closed, and the output followed it by 10 to 30 mV while the gate line resettled. Raising
only the standing current of the output stage left a step of that current at the end of
the window, which the flipped voltage follower could only absorb by moving its fold with
7 uA. The stiff copy of the divider does the same work with no step: at the end of the
window the copy and the output stage agree to within the driver's offset.

## Bench

bench/levels.sp holds bias_reference, both drivers and two real vga_ota cells in the
small state with their pads in 50 ohm. vcm reaches the OTA gates through the OTAs' own
1.92 kohm feeds, each shorted by a 4 um pmos inside vga_ota while the window is open. vquad
drives four 2 kohm rppd feeds into the OTA output capacitors and two more into 2 pF
stand-ins for the TIA inputs, whose far side rises from 0 V to 0.6 V in 5 ns at each
enable; each feed is shorted by a 2 um nmos while the window is open. These six feeds and
their switches are bench stand-ins for the ones that switch_quad and summing_tia hold, and
the whole block is run from power-down on its wakeup bench (doc/modulator.md). The drivers have their own supply
ammeter and each output has one.

The transient is 320 ns: en rises at 2 ns, is low for 5 ns at 100 ns and for 20 ns at
200 ns. bench/levels.tcl takes the final value of each level as the mean of the last
10 ns before the first power-down, and measures from each rise of en the last moment each
level is outside 1 % of that value. A segment ends where en leaves 90 % of vdd, because the
drivers react before en crosses half of vdd. A level that has not come back within 1 % by
the end of its segment counts as the whole segment, so a restart that never comes fails
the row. The deck also writes the static levels (mean of 90 to 100 ns) and the drivers'
supply current with en low.

| Row | Figure | Limit |
|---|---|---|
| level_settle | both levels within 1 % for good, worst of the cold start and both restarts | at most 25 ns |
| level_settle_low_supply | the same at ss_m40 and ff_125 with vdd at 1.08 V | at most 25 ns |
| level_restart | restart settling minus cold settling, worse restart | at most 1 ns |
| level_window_short, level_window_long | en rising to wake falling, least and greatest of the three enables | 15 to 23 ns (the upper bound was 30 ns until the reference's second version) |
| level_offset | each output against its tap, the worse | at most 10 mV |
| level_power_down | both drivers' supply current with en low | at most 0.2 uA |
| bias_cm_level, bias_quad_level | the levels at the driver outputs | 0.9 to 1.1 V, 0.225 to 0.275 V |

## Corner table

From `signoff sim signoff/modulator.toml levels` on the schematics, with the second
version of the bias reference (doc/bias_reference.md), whose wake window closes on a MOS
capacitor charged by copies of its loops instead of an RC delay (run of 23 December 2026
on the tree of the change that made that version).

| Corner | Settle (ns) | Cold, short, long restart (ns) | Window (ns) | Offset (mV) | vcm (V) | vquad (V) | Power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt_27 | 21.7 | 21.7, 21.4, 21.7 | 17.2 | 1.39 | 1.0905 | 0.2504 | 0.004 |
| tt_m40 | 20.8 | 20.8, 20.3, 20.6 | 16.8 | 2.18 | 1.0937 | 0.2493 | 0.0003 |
| tt_125 | 23.3 | 23.3, 22.9, 23.2 | 18.3 | 2.01 | 1.0871 | 0.2534 | 0.25 |
| ff_m40 | 17.1 | 16.2, 17.0, 17.1 | 16.0 | 0.57 | 1.0906 | 0.2524 | 0.002 |
| ff_125 | 19.4 | 19.3, 19.2, 19.4 | 17.4 | 4.37 | 1.0857 | 0.2566 | 1.02 |
| ss_m40 | 24.5 | 24.5, 22.8, 23.3 | 17.6 | 5.07 | 1.0976 | 0.2468 | 0.0001 |
| ss_125 | 26.9 | 26.9, 26.3, 26.6 | 19.0 | 2.74 | 1.0897 | 0.2506 | 0.07 |
| ss_m40, 1.08 V | 34.3 | 34.3, 21.5, 21.8 | 21.4 | 6.37 | 0.9849 | 0.2201 | 0.00004 |
| ff_125, 1.08 V | 21.8 | 21.8, 21.4, 21.7 | 17.3 | 2.58 | 0.9744 | 0.2299 | 0.97 |
| row | at most 25 | restart at most 1 later | 15 to 23 | at most 10 | 0.9 to 1.1 | 0.225 to 0.275 | at most 0.2 |

With the first version of the reference the levels settled in 17.4 to 31.9 ns (26.7 ns at
tt_125, 31.9 ns at ss_125, 29.2 ns at ss_m40 and 1.08 V) and the window closed at 16.2 to
24.9 ns, 26.3 ns at ss_m40 and 1.08 V. The restart at ff_m40 now comes 0.93 ns after the
cold start, against 1 ns.

vcm settles within about 0.2 ns of the window's end at every corner. vquad sets the settle
figure. It follows the OTA drains, which fall as the tails come up. At ss_125 the window
closes at 19.0 ns while vquad is still being charged through the quad driver's window
copy (0.237 V at 21.9 ns against 0.2506 V), so the output stage takes the rest alone and
vquad comes within 1 % at 26.9 ns. At ss_m40 and 1.08 V the reference itself starts
7.1 ns after en (bias_start_low_supply), and the cold start takes 34.3 ns while both
restarts take about 21.6 ns. Closing the window later is not open to this cell: it
already closes at 21.4 ns at ss_m40 and 1.08 V against level_window_long's 23 ns.

Three attempts at level_settle are recorded: a vquad follower of twice the width gained
1 to 3 ns with the first reference (F20); the second reference with its tracking window
brought ss_125 from 31.9 to 26.9 ns; and a window copy in level_driver_quad at a
forty-fifth of the divider's resistance instead of a thirtieth, its switches and join
1.5 times as wide, gave 26.1 ns at ss_125 and 32.3 ns at ss_m40 and 1.08 V, while the
power-down current rose from 1.02 to 1.20 uA at ff_125 (signoff sim of the levels bench
at four corners on a copy of the tree; not kept). What charges vquad at ss_125 is the
OTA drains' fall, which the driver's window copy follows at about 25 mV a ns; a driver
that sources that charge without a wider copy has not been designed.

The two drivers draw 56 uA (vcm) and 172 uA (vquad) at tt_27, and 64 and 209 uA at
ff_125 (plain ngspice, the netlists of commit a526c8e, both drivers on the bias reference). The plan gives 0.2 mA to the
two buffers and the two drivers together, so this line of the supply budget is
overspent by about 0.13 mA; most of it is the vquad follower (59 uA) and the half-size
replica (34 uA).

## Charge and settling at tt_27

The charge each driver delivers while the window is open is the integral of its output
current from en rising to wake falling (levels.cm_source_pc and the other three figures,
plain ngspice run of bench/levels.sp on the netlists of commit a526c8e, mos_tt, 27 C).

| Level | Measured | From the per-node table | Difference |
|---|---|---|---|
| vcm | 4.86 pC sourced, 0.04 pC sunk, 4.82 pC net | four gates of 1.1 pF from 0 to 1.09 V: 4.80 pC | 0.4 % |
| vquad | 5.97 pC sourced, 1.78 pC sunk, 4.19 pC net | four 2 pF outputs from 0 to 0.25 V while the drains fall 0.446 V: 5.57 pC; two 2 pF TIA stand-ins from 0 to 0.25 V while the far side rises 0.6 V: -1.40 pC; 4.17 pC | 0.5 % |

The plan's table gives 1.2 pC for each input gate and 1.2 to 1.4 pC for each OTA output;
with the drain step measured at tt_27 (1.163 V to 0.717 V) an OTA output takes 1.39 pC.
vquad sources and sinks in the same window because the TIA stand-ins push up at once
while the OTA drains pull down later.

Charge over peak current gives 5.0 ns for vcm (0.971 mA at 1.8 ns) and 3.9 ns for vquad
(1.08 mA at 6.9 ns). vcm first comes within 1 % 10.1 ns after en, 2.0 times the charge over
the peak current, because the copy's current falls as vcm approaches its level. vquad's
settling is not set by its charge but by the OTA drains, which fall until about 18 ns.

## Crossings outside CI

Plain ngspice with bench/levels.sp, each corner library chosen on its own (run of 23
December 2026). signoff's corners tie rppd and cap_cmim to the transistor corner.

| Case | Settle (ns) | Restart delay (ns) | Window (ns) | Offset (mV) | vcm (V) | vquad (V) | Power-down (uA) |
|---|---|---|---|---|---|---|---|
| mos_ss, res_bcs, cap_bcs, -40 C | 20.6 | -2.97 | 16.4 | 5.41 | 1.093 | 0.2461 | 0.0001 |
| mos_ss, res_bcs, cap_bcs, 125 C | 23.4 | -0.34 | 16.7 | 2.57 | 1.085 | 0.2496 | 0.071 |
| mos_ff, res_wcs, cap_wcs, -40 C | 21.4 | 0.37 | 18.2 | 1.45 | 1.094 | 0.2529 | 0.002 |
| mos_ff, res_wcs, cap_wcs, 125 C | 21.8 | -0.06 | 20.6 | 5.69 | 1.089 | 0.2572 | 1.02 |

These are from `make check` on the tree of the reference's second version (the folders
under build/crossings, read with bench/levels.tcl). Every crossing now meets the settle
and window rows; the fast hot one still misses the power-down row. `make check` runs these
four cases (tests/test_levels_crossings.tcl) and holds them to the level rows; that one is
a listed miss. With the first version both hot crossings missed 25 ns (26.5 and 25.4 ns)
and the window closed at up to 24.0 ns.

## Power-down

With en low the drivers draw at most 1.02 uA at ff_125, against 0.2 uA. The window
copies are the largest part: their top switches (two pmos of 120 um in series in
`level_driver_quad`, of 60 um in `level_driver_cm`) leak about 0.37 and 0.17 uA into the
copies, whose nodes float between the off switches; the switched supplies and the output
pull-downs take most of the rest. Stacking the copies' bottom switches as well did not
lower the total (same run series), so the row stays open (finding F21).

## What is open

Each of these is in signoff/pending with its figure.

- level_settle misses 25 ns at ss_125 (26.9 ns), and level_settle_low_supply at ss_m40
  and 1.08 V (34.3 ns), finding F20.
- level_power_down is 1.02 uA at ff_125 and 0.25 uA at tt_125, finding F21.
- The crossing of fast transistors with high rppd at 125 C misses the power-down row.
- The drivers draw 0.23 mA together, more than the plan's budget line for drivers and
  buffers.
- Neither driver is drawn yet, so every row is also pending on its layout.
