# OTA tail mirrors

The cell `ota_tails` holds the tail current sources of one variable-gain OTA and the
switches that steer them between the straight and crossed pairs of `ota_array`. Every
tail gate is static. A reference diode and the tails of units 1 to 7 share one bias line,
and the two tails of the trim unit sit on the steering replica's two lines. The large and
small states are set by nmos switches at the tails' drains, so no mirror is turned on or
off while symbols change. The plan switched the tail gates instead, which disturbs the
shared line for several nanoseconds (finding F2 in the design review).

| Unit | Tail gate | Drain goes to |
|---|---|---|
| 1 to 5 | bias | its straight pair through a series switch (gate en) |
| 6 and 7 | bias | its straight pair in the large state (gate large), its crossed pair in the small state (gate small) |
| 8, steer_s tail | steer_s | the straight pair through a series switch (gate en) |
| 8, steer_c tail | steer_c | the straight pair in the large state, the crossed pair in the small state |

In the large state units 6 and 7 and the whole trim unit drive straight, so the array
gives 8 units. In the small state units 6 and 7 drive crossed and cancel units 4 and 5,
and the trim unit gives its net straight fraction f, so the array gives 3 + f. The
crossed pairs of units 1 to 5 have no tail. In power-down every switch is off, so each
tail path holds two off devices, the tail and its switch.

## Ports

| Port | Function |
|---|---|
| bias | gate and drain of the reference diode, fed 200 uA by the bias reference (Metal2, left) |
| steer_s, steer_c | gate lines of the trim unit's two tails, from ota_steer (Metal2, left) |
| en, large, small | switch gates at 1.2 V CMOS levels (Metal2, right): large = en and b2_sel, small = en and not b2_sel |
| tail1 to tail8 | to the sources of the straight pairs of ota_array (Metal3, top) |
| cross6, cross7, cross8 | to the sources of the crossed pairs of units 6 to 8 (Metal3, top) |
| vss | source bus and the p+ guard ring (Metal2 label on the bus) |

The cell has no decoder, so large and small are made by the level above it, the cell
tail_decoder in vga_ota (doc/vga_ota.md).

## Devices

| Device | W / L (um) | Fingers |
|---|---|---|
| reference diode, tails of units 1 to 7, trim tails | 20 / 1.5 | 4 of 5 um |
| series and steering switches | 10 / 0.13 | 1 |

The tail length was chosen by Monte Carlo, not by area. In the kit's mismatch model the
unit sigma follows the length far more than the area: 20/1 gave 0.68 %, 40/1 0.65 %,
80/1 0.60 % and 20/2 0.33 % (plain ngspice, 40 samples of the schematic at mos_tt and
27 C, drains at 0.25 V). L = 2 um made wake-up too slow, so 1.5 um was taken.

## Layout

The mirror is one `rivec::mirror` row of 20 slots of two fingers each. Every device has a
slot in the left half and the mirrored slot in the right half, and a dummy gate at each
end is tied to the sources. The drains run on ten Metal2 tracks over the diffusion to
the switch islands on the right, each a `rivec::row` of 10 um fingers. The sources drop
to a Metal1 and Metal2 bus that is joined to the p+ guard ring along its whole length.
With the bus fed from one end only, the units differed by 0.52 % without any mismatch
(finding F3). The cell measures 1,637 um2 and has 330 fF of wiring
(`signoff run signoff/modulator.toml`, figures ota_tails.area_um2 and
ota_tails.wiring_fF).

## Figures

bench/ota_tails.sp feeds 200 uA into bias and 100 uA into each of two bench diodes on
steer_s and steer_c (an even split, f = 0). It holds every pair source at 0.25 V with an
ideal source and reads the current through it. Operating points give the unit currents
in the large and small states and with enable low. A transient enables the cell at 2 ns
with the reference current stepping from zero, changes to the small state at 25 ns and
back at 45 ns. The figures are from `signoff sim signoff/modulator.toml ota_tails
--corner CORNER` on the extracted RC netlist.

| Corner | Unit (uA) | Systematic spread (%) | Small state (units) | Steered on (ns) | Released (ns) | Fixed back to 0.1 % (ns) | Wake (ns) |
|---|---|---|---|---|---|---|---|
| tt_27 | 180.0 | 0.053 | 3.001 | 0.17 | 0.11 | 0.19 | 9.5 |
| tt_m40 | 183.0 | 0.038 | 3.001 | 0.15 | 0.11 | 0.23 | 7.8 |
| tt_125 | 165.4 | 0.092 | 3.002 | 0.19 | 0.11 | 0.16 | 12.6 |
| ff_m40 | 185.1 | 0.038 | 3.001 | 0.15 | 0.11 | 0.17 | 7.8 |
| ff_125 | 167.6 | 0.091 | 3.002 | 0.17 | 0.11 | 0.15 | 12.6 |
| ss_m40 | 181.0 | 0.038 | 3.001 | 0.17 | 0.10 | 0.49 | 7.9 |
| ss_125 | 163.0 | 0.092 | 3.002 | 0.21 | 0.11 | 0.16 | 12.7 |

The unit current is 8 to 18 % below the reference, because the diode sits at its own
gate voltage and the tails at 0.25 V minus the switch drop, near the knee of an L = 1.5 um
device. This moves every unit alike and does not move the ratio. The steered tail reaches
1 % of its level within 0.21 ns and the released one falls below 1 % within 0.11 ns at
every corner, far inside a 10 ns symbol. The bench holds the pair sources with ideal
sources, so it cannot show the slow release of a real pair whose source floats up once
its switch opens. That is left to the vga_ota bench.

Wake-up is limited by the 200 uA reference charging the gates of eight 30 um2 devices.
At the hot corners it takes 12.6 ns, against the 10 ns that the wake-up budget leaves
between the reference starting (5 ns) and the tails within 1 % (15 ns). The row
ota_tails_wake is therefore open until the bias reference boosts the line at start-up.

With enable low and 0.25 V held on every pair source, the cell passes 514 nA at ff_125
and 2.5 nA at tt_27. In the OTA the inputs are at vss in power-down, so the pairs are off
too and this path holds three off devices.

The bench's trim figures (trim_large_pct, tail_ratio) depend on its stand-in diodes on
steer_s and steer_c and are only printed. They will come from ota_steer.

## Crossings

The bench was run once outside CI at the low-supply crossings, with
`signoff sim signoff/modulator.toml ota_tails --corner CORNER --at vdd=1.08 --samples 0`
on the extracted netlist. The cell holds no resistor or capacitor, so the crossings of
passives against transistors do not apply to it.

| Crossing | Unit (uA) | Steered on (ns) | Released (ns) | Fixed back to 0.1 % (ns) | Wake (ns) |
|---|---|---|---|---|---|
| ss_m40 at 1.08 V | 180.0 | 0.19 | 0.10 | 0.87 | 8.0 |
| ff_125 at 1.08 V | 166.2 | 0.21 | 0.11 | 0.16 | 12.7 |

Every row holds there except ota_tails_wake, as at the locked corners. The fixed units
settle slowest at ss_m40 and 1.08 V, where the weaker switch gate drive lets the
steering step kick the bias line for longer. 0.87 ns leaves little room under the 1 ns
row.

## Mismatch

The row ota_tails_unit_mismatch holds the sigma of one unit's current against the mean of
units 1 to 7 over 40 fixed-seed samples at tt_27 to 0.7 %. In
`signoff run signoff/modulator.toml` it measured 0.351 % on the extracted netlist.

The hand value comes from the kit's mismatch parameters (Avt = 3.9 mV um, 0.5 % um for
the current factor, 2 nm of length) and the tail's gm/Id of 6.32 per volt at 181 uA and
0.24 V, from a DC sweep of one 20/1.5 device at mos_tt.

| Term | Value |
|---|---|
| threshold, 3.9 mV / sqrt(30 um2) x 6.32 per volt | 0.450 % |
| current factor, 0.5 % / sqrt(30 um2) | 0.091 % |
| length, 2 nm / 1.5 um | 0.133 % |
| one device, root sum of squares | 0.478 % |
| one unit against the mean of seven, x sqrt(6/7) | 0.443 % |

The schematic gave 0.455 % (`signoff sim signoff/modulator.toml ota_tails --corner
tt_27 --schematic`), within 3 % of the hand value. The extracted netlist gives 0.351 %,
21 % lower, because each of its four fingers draws its own length and width error, which
the one schematic device of four fingers draws once.

The design review (F4) found that the OTA's ratio sigma reaches about 0.55 % once the
trim unit's replica lines are included, against 0.4 % in the EVM budget. Most of that
comes from the steering replica, not from these tails, and is carried to ota_steer.
