# Primitive cases

Each generator of the library is drawn at three sizes in signoff/primitives.toml, where
the kit's DRC deck, LVS with device sizes and RC extraction run on every case, and a bench
measures its matching or parasitic error on the extracted netlist at tt_27, ff_m40 and
ss_125. A case's schematic in netlist/primitives is written from the arguments that its
layout script gives the generator, so LVS reads each device's W, L and finger count back
from the layout. The ring check of `make check` covers every case too.

Only the mirror cases are built so far. The pair, cross-quad, switch-quad, capacitor and
resistor cases are listed in signoff/pending.

layout/wide_cases.tcl draws six more cases that only Magic's DRC checks, each in its
guard ring: the pair at finger widths of 2 and 4 um (n and p, gates of 0.13 and 1 um)
and the mirror at 3 um (n and p). Before the pair switched its tracks to the wide-line
space, the four pair cases gave four Magic DRC errors each (M2.e, 0.21 um beside a
track of over 0.39 um), which the kit's deck does not report. `make check` now shows a
count of zero for all six (run of 22 December 2026).

## Mirror

layout/mirror_cases.tcl draws all three cases with `rivec::mirror`, the reference in the
middle of the device list, and the reference drain tied to the gate line at the left. The
source bus is widened down to the p+ ring, as in ota_tails, and vss is labelled at its
centre.

| Case | Outputs | Finger W / L (um) | Fingers per device | Device W (um) | Reference | Area (um2) |
|---|---|---|---|---|---|---|
| mirror_small | 2 | 1.5 / 0.5 | 4 | 6 | 30 uA | 108.5 |
| mirror_medium | 4 | 3.0 / 1.0 | 4 | 12 | 50 uA | 270.2 |
| mirror_large | 9 | 5.0 / 1.5 | 8 | 40 | 200 uA | 1,539.8 |

bench/mirror.sp feeds each reference and holds every output at its reference's drain
voltage through an ammeter. bench/mirror_ratio.tcl prints, for each case, the signed error
of the output farthest from the reference current, in percent. The rows hold it within
plus and minus 1 %. The figures are from `signoff run signoff/primitives.toml`.

| Case | tt_27 | ff_m40 | ss_125 |
|---|---|---|---|
| mirror_small | +0.065 % | +0.074 % | +0.054 % |
| mirror_medium | +0.068 % | +0.081 % | +0.055 % |
| mirror_large | +0.493 % | +0.608 % | +0.374 % |

The schematic gives errors below 0.001 %, so these are from the wiring. In the large case
every output carries more than the reference, and the error grows towards the outputs
whose slots sit at the middle of the row (+0.49 % for the middle one against +0.11 % to
+0.27 % for the others at tt_27). The 2 mA of the large case flows along the source bus to
the vss label at its centre, so the middle slots see the lowest source voltage. A cell that
feeds vss from a mesh along the bus will see less of it.
