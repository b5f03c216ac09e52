# RIVEC

RIVEC is a Tcl library of parameterised Magic layout primitives for the IHP SG13G2
process, and the 5.4 GHz vector-sum PSK/QAM modulator core that proves it. Every device
is sg13_lv_nmos, sg13_lv_pmos, rppd or cap_cmim at 1.2 V. Each generator draws its own
diffusion, poly, contacts and metal, and uses no kit cell and no Magic device generator.
Schematics are hand-written SPICE, testbenches are ngspice decks, and measure scripts are
Tcl.

## Setting up

Two commands do all the work on a machine with the tools below.

| Command | Does |
|---|---|
| `make` | builds every layout from its Magic Tcl script into build/gds, then runs `signoff run` on signoff/modulator.toml and signoff/primitives.toml |
| `make check` | builds the layouts if needed, runs the ring-continuity check on them and runs the project's own tests (`tclsh tests/run.tcl`) |

`bash .ci/run` does both, installs any missing Debian package first, prints the open
items of signoff/pending and the time of each step.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 with the kit's ihp-sg13g2 tech file | drawing every cell from lib/rivec |
| KLayout with the kit's DRC deck | design rule check, run by `signoff` |
| Netgen | LVS, run by `signoff` |
| ngspice with the kit's PSP models | testbenches on the extracted netlists |
| tclsh 8.6 with tcllib | measure scripts and tests |
| Python 3 with the `klayout` module (`$PYTHON_EXE`) | the ring-continuity check |
| `signoff` | sign-off of both configurations |

The kit is read from `$PDK_ROOT/ihp-sg13g2`. The Makefile sets `PDK=ihp-sg13g2` for
ngspice, because the machine's default kit is another one.

## Sign-off

Sign-off is the `signoff` command installed on the machine. The project needs it and does
not copy or wrap it. The configurations are signoff/modulator.toml and
signoff/primitives.toml, and each includes the locked limits file of its name. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in signoff/pending, which holds every row, cell and fault that is
not built or not met yet, each with its reason. No release is cut while that list holds a
row.

You can refresh the locked files with `rsync -rl --exclude pending ../shared/lock/ .` and
compare them with `signoff lock`.

A cell that is not drawn yet is listed in signoff/modulator.toml as a `[[cell]]` with
`layout = ""`, so `signoff` runs its rows on the hand-written schematic and lists each
row as pending on its layout. The bias reference is proved that way first, and its
bench, bench/bias.sp, loads each tail output with an extracted ota_tails
(doc/bias_reference.md); a second bench, bench/bias_spread.sp, reads the reference at
the master diode's own return at the operating point alone, for its 40 mismatch
samples. The variable-gain OTA follows (doc/vga_ota.md). Its bench runs
the whole OTA on schematics, ota_array and ota_tails included, with the bias reference,
and bench/vga_ota.tcl turns the sixteen trim levels into its figures.
The two level drivers, level_driver_cm and level_driver_quad, bring vcm and vquad up
within the bias reference's wake window (doc/level_driver.md). Their bench,
bench/levels.sp, loads them with two real OTAs and TIA stand-ins, powers the block down
twice, and bench/levels.tcl measures the settling of each enable.
The core, modulator_core, joins two OTAs, two switch quads and the summing TIA with the
bias reference and both drivers (doc/modulator_core.md). The feed switches that the wake
window closes are in vga_ota, switch_quad and summing_tia.
The control path, trim_ladder and class_ab_buffer, sets b2 and b3 (doc/control.md). The
buffer bench, bench/buffer.sp, runs one buffer on the bias reference into one steering
replica, and the ladder bench, bench/ladder.sp, runs the ladder into both buffers and
both replicas. bench/buffer.tcl and bench/ladder.tcl measure the settling of each enable
and code change.

The block, modulator, adds the trim ladder and two class-AB buffers to the core
(doc/modulator.md). Its four benches are `command` benches of bench/modulator.tcl, which
writes each deck from its control file and bench/modulator_drive.sp at the corner's trim
code from trim/codes.csv (the mismatch samples take the tt_27 code):

| Bench | Deck | Measures |
|---|---|---|
| states | bench/states.sp | the 16 states at 5.4 GHz with bench/evm.tcl: ratio, both EVMs, gain and supply |
| trim | bench/trim.sp | both vectors large and small at each of the 16 codes, the pick, its margin and its drift |
| wakeup | bench/wakeup.sp | the output envelope, b2 and b3 from power-down and after 5 and 20 ns low, with bench/envelope.tcl |
| powerdown | bench/powerdown.sp | the supply current with en low in each state |

`make trim` runs the trim bench at every corner and writes trim/codes.csv again, which
takes about 5 minutes on two cores. Run it after you change any cell of the block, and
commit the file with the change, because the trim_current row fails on a stale code.

To see every figure of one testbench at one corner while you work, run for example

```
signoff sim signoff/modulator.toml ota_array --corner ss_m40
```

## Using the library

Load the package in a Magic Tcl script and call the generators in the current cell. Each
generator returns a dict of its terminals, each a list of layer and rectangle in um, so
that your routing can find them.

```
lappend auto_path lib
package require rivec
set pair [rivec::pair -w 1.5 -l 0.13 -fingers 4 -count 1 -x 0 -y 0]
lassign [dict get $pair da] layer x1 y1 x2 y2
rivec::guardring -type p -box {-2 -2 8 4}
```

| Generator | Draws | Terminals |
|---|---|---|
| `rivec::pair` | two matched devices in ABBA order, a dummy gate at each end tied to the sources, the A gates strapped above and the B gates below in Metal1, three Metal2 tracks over the diffusion | a, b (Metal1 straps), da, db, s (Metal2 tracks), bbox, gates |
| `rivec::mirror` | matched devices in one-dimensional common centroid, each with a slot in the left half and the mirrored slot in the right half, dummy gates at the ends, one Metal2 drain track per device over the diffusion, one gate track per net above, a source bus below | drain.NAME, gate.NET (Metal2 tracks), source (Metal1 bus), bbox, gates |
| `rivec::row` | one row of gates on a common diffusion with a contact column and Metal1 stripe on every region; `rivec::gatecontact` takes one gate to a poly contact above or below; `rivec::tracks` sizes equal Metal2 tracks over a finger, with the wide-line space of Mn.e where a track is over 0.39 um, for the pair and the mirror | gatex, regions, box, stripe |
| `rivec::guardring` | a closed ring of p+ substrate ties, or of n+ well ties in an n-well, with contacts and Metal1 all round | metal1, inner, outer |

The pair takes `-w` (finger width, at least 1.26 um so that three Metal2 tracks fit),
`-l`, `-fingers` (fingers of each device, an even multiple of twice the count),
`-count` (ABBA groups) and `-type` (n or p). The mirror takes `-devices` (names in
placement order), `-gates` (the gate net of each), `-w`, `-l`, `-slot` (fingers in each
of a device's two slots, even) and `-type`. Its drain tracks share the finger width, so
ten devices need `-w` of at least 4.13 um. The rule values are in lib/rivec/rules.tcl,
cited from the SG13G2 Layout Rules by section.

## Magic DRC in make check

The kit's KLayout deck, as `signoff` runs it, does not report Mn.e of the SG13G2 Layout
Rules, section 5.17 (0.24 um beside a Metal line wider than 0.39 um with more than 1 um
of parallel run) where both lines are wide: its separation check finds no edge pair
there. A pair at a finger width of 2 um broke it with four errors that sign-off did not
show. Magic's DRC does report it, so every layout script writes its Magic DRC count
beside its GDS, and `make check` fails on any count above zero. That count stands in
for Mn.e where the kit's deck is blind.

The Makefile's `WIDE` list holds generator cases at wide fingers for this check alone:
the pair at 2 um and 4 um fingers, n and p, with short (0.13 um) and long (1 um) gates,
and the mirror at 3 um fingers, n and p, whose drain tracks are wider than 0.39 um. The
pair and the mirror both switch their Metal2 tracks to the 0.24 um space once a track
would be wider than 0.39 um. `rivec::guardring` draws no line beside its own sides, but
its Metal1 of 0.36 um is over 0.3 um wide, so you keep Metal1 inside it at least 0.22 um
away (Metal1 rule M1.e).

## Guard rings

R/C extraction cannot see a missing guard ring, so `make check` runs
check/ring_check.py on every built cell. It finds every MOS gate from the drawn layers
and requires each to lie inside a closed ring, p+ for an nmos gate and n+ in an n-well
for a pmos gate, with Metal1 closed all round and a contact within 1 um of every point
of the ring. check/rings.txt lists the rings and gates that each cell must have, and any
other count fails. You add a line there for each new cell.

## Crossings in make check

signoff's corners tie rppd and cap_cmim to the transistor corner, so `make check` runs
the vga_ota, levels, buffer and ladder benches in plain ngspice at the four crossings of
passives against transistors (tests/crossing.tcl) and holds them to the benches' rows
that hold at every corner. A crossing that misses is a listed miss in signoff/pending.

The block's benches take from 10 s (powerdown) to about 3 minutes (wakeup) a run, so
their crossings are left out of CI. You run them with `make crossings`, and the
low-supply states, trim and power-down with `signoff sim signoff/modulator.toml states
trim powerdown --corner ss_m40,ff_125 --at vdd=1.08 --samples 0`. The wake-up bench's
low-supply rows are in CI. doc/modulator.md lists what these runs gave.

## CI time

CI must end within 60 minutes on a machine of two cores, and it does not yet: `bash
.ci/run` on a clean clone of commit e89634f with an empty HOME, held to two cores with
`taskset -c 0,1`, took 4,658 s (77.6 min) and printed these step times. The bench lines
are the CPU time of their run folders in that run, two of which run at once. The locked
pending list takes no row for CI time, so the overrun is recorded here.

| Step | Time on two cores |
|---|---|
| make (every layout, then `signoff run` on both configurations) | 4,355 s |
| of which signoff's spec check of the modulator, as it prints it | 2,456 s |
| of which signoff's faults, ten entries, as it prints it | 1,884 s |
| make check (ring check and the test suite, a file per core) | 302 s |
| total | 4,658 s |

| Bench in the spec check | Runs | CPU time |
|---|---|---|
| wakeup | 9 (7 corners, 2 at 1.08 V) | 1,438 s, 160 s a run |
| states | 47 (7 corners, 40 samples) | 1,025 s, 21.8 s a run |
| trim | 7 | 517 s |
| ota_tails | 47 | 364 s |
| levels | 9 | 338 s |
| bias | 9 | 327 s |
| ladder | 9 | 301 s |
| vga_ota | 9 | 216 s |
| buffer | 7 | 196 s |
| powerdown | 7 | 81 s |
| ota_array | 47 | 48 s |
| bias_spread | 40 | 16 s |
| buffer_offset | 40 | 12 s |

The faults run several at once, so their run folders overlap. The two buffer-tail entries
on the block's wake-up rows (buffer_tail_wake and buffer_tail_control) each rerun the
wakeup bench at the seven corners and take about two thirds of the fault time, about
20 minutes, which is the whole overrun. The block's benches were made cheaper before this
run: each state's operating point comes from its .ac alone, which halves the solves of
the states bench, the trim bench runs no .op, the wake-up .tran takes 16 points
a carrier period in place of 20 and runs 175 ns in place of 187, and make check runs a
test file per core (401 s serial at commit bf11b2e). At 12 points a period the envelope
reads 6 % off its .ac phasor, past the measure's 5 %, so 16 is the coarsest step that the
measure allows.

## Studies

`make study` runs the plain-ngspice decks in bench/study at mos_tt 27 C, mos_ss -40 C
and mos_ff 125 C, with rppd and cap_cmim at the matching corner. Each keeps the case
behind a finding of the design review or a second opinion on a bench's figure:
core_supply.sp gives the core's supply current block by block, enabled and in power-down,
core_gain.sp the gain of one vector, and switch_on.sp the on-resistance of a quad switch.
bench/study/split.tcl writes modulator_split.sp from the two top netlists, with each
instance of the block on its own ammeter, for the supply and the power-down current
branch by branch.

## Repository

| Folder | Holds |
|---|---|
| lib/rivec | the primitive library |
| layout | one Magic Tcl script for each cell |
| netlist | the hand-written SPICE schematics |
| bench | ngspice decks and Tcl measure scripts, and in bench/study the decks behind design-review findings |
| check | the ring-continuity check and its table |
| signoff | configurations, locked limits and the pending list |
| trim | the trim search and trim/codes.csv, which it writes |
| doc | characterisation notes and the design review |
| tests | the test suite, its cases and the deliberate test bugs in tests/faults |

Built files go to build/ and are never committed.
