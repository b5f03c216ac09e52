# OTA input array

The cell `ota_array` holds every input pair of one variable-gain OTA in one
common-centroid array. Each of the eight units has a straight pair and a crossed pair,
and every pair has its own tail port, so the array has sixteen pairs in sixteen rows.
Units 1 to 3 are always driven straight. Units 4 to 7 are switched by b2_sel, and unit 8
is the trim unit. The crossed pairs of units 1 to 3 are never driven. They are there
because a crossed pair's gate-drain feedthrough has the opposite sign to a straight
pair's, so with eight of each the feedthrough cancels in every state (see the finding F1
in the design review).

## Ports

| Port | Function |
|---|---|
| inp, inn | gates of the A and B devices of every pair (Metal3, left and right) |
| outp, outn | drains (Metal3, over the middle of the rows) |
| tail1 to tail8 | sources of the straight pair of each unit (Metal2, right edge) |
| cross1 to cross8 | sources of the crossed pair of each unit (Metal2, right edge) |
| vss | the p+ guard ring and the substrate (Metal1) |

A straight pair sends the inp device's drain to outn and the inn device's to outp. A
crossed pair does the reverse.

## Layout

Every row is one `rivec::pair` of two devices of W = 6 um (four fingers of 1.5 um) and
L = 0.13 um in ABBA order, with a dummy gate at each end tied to the row's tail. The rows
are placed in mirrored pairs about the centre of the array. The fixed straight pairs sit
at both edges and next to the centre, the switched straight and crossed pairs of units 4
and 5 and of units 6 and 7 each form a mirrored pair, and the two pairs of the trim unit
sit beside the centre. A p+ guard ring surrounds the whole array. The array measures
468 um2 (`signoff run signoff/modulator.toml`, figure ota_array.area_um2).

## Transconductance at 5.4 GHz

bench/ota_array.sp drives the array with ideal 200 uA tails, holds both drains at 0.65 V
with ideal sources, and applies a differential input of 1 V at 5.4 GHz on a common mode
of 0.8 V. The transconductance is the differential drain current, i(outp) - i(outn),
over the differential input. In the large state all eight straight tails are on. In the
small state units 1 to 5 drive straight, units 6 and 7 drive crossed, and the trim unit's
current is split evenly between its two tails. The states are changed with `alter` on the
tail sources, without a reset, so that both are solved on the same circuit. The figures
below are from `signoff sim signoff/modulator.toml ota_array --corner CORNER` on the
extracted RC netlist, at each locked corner.

| Corner | Large (mS) | Small (mS) | Ratio | Small against large (deg) |
|---|---|---|---|---|
| tt_27 | 8.543 | 3.206 | 2.665 | 0.03 |
| tt_m40 | 9.062 | 3.400 | 2.665 | 0.05 |
| tt_125 | 7.512 | 2.819 | 2.665 | -0.01 |
| ff_m40 | 9.100 | 3.414 | 2.665 | 0.06 |
| ff_125 | 7.555 | 2.835 | 2.665 | -0.01 |
| ss_m40 | 9.273 | 3.479 | 2.665 | 0.06 |
| ss_125 | 7.604 | 2.853 | 2.665 | -0.01 |

The phase between the states varies by about 0.1 deg from one extraction to the next,
which is the resolution of this figure. signoff holds the ratio and the phase against two
of the project's own rows, ota_array_ratio (2.64 to 2.72, the trim window) and
ota_array_phase (within 1.2 deg, the AM-PM allocation of the EVM budget).

## Mismatch

Two more of the project's rows run the same bench on 40 fixed-seed mismatch samples at
tt_27, and every sample must hold. In `signoff run signoff/modulator.toml` the ratio
ranged from 2.659 to 2.672 with a sigma of 0.0034, or 0.13 % of its mean of 2.666. The
EVM budget allows a ratio sigma of 0.4 % for the whole OTA, so the pairs take about a
third of it and leave the rest to the tail mirrors. The phase between the states ranged
from -0.13 to -0.07 deg, with a sigma of 0.015 deg.

## Crossings

The bench holds the drains with ideal sources and the array has no passive devices, so
neither the low-supply crossings nor the passives-against-transistors crossings change
what it measures. The slow-cold and fast-hot transistor corners are in the table above.
The crossings will be run on vga_ota, where the load and the tails set the headroom.

## Hand calculation at tt_27

Each pair device carries half of its 200 uA tail. With the sizing's gm/Id of 10 per volt,
one device has gm = 10 x 100 uA = 1.0 mS. A differential input v moves the two drains of
a unit by gm v/2 each in opposite directions, so one unit gives a differential current of
gm v. The large state has eight units and the small state has 3 + 2 - 2 + 0 = 3.

| Figure | Hand | Extracted, tt_27 | Difference |
|---|---|---|---|
| large-state transconductance | 8.0 mS | 8.543 mS | +6.8 % |
| small-state transconductance | 3.0 mS | 3.206 mS | +6.9 % |
| ratio | 8/3 = 2.667 | 2.665 | -0.1 % |

Both transconductances agree within 7 %, inside the 20 % allowed. The extracted value is
higher because a 6 um device reaches gm/Id of 10.9 at 100 uA and 0.45 V, from a DC
sweep of one device at mos_tt, rather than the round figure of 10.
