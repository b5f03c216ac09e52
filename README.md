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

CI must end within 60 minutes on a machine of two cores, and it does not yet. `bash
.ci/run` on a clean clone of commit 1b4ff5c with an empty HOME, held to two cores with
`taskset -c 0,1`, took 4,952 s (82.5 min) on 24 December 2026 and printed these step
times. signoff/pending holds the overrun as the row ci:two_core_time.

| Step | Time on two cores |
|---|---|
| make (every layout, then `signoff run` on both configurations) | 4,637 s |
| of which signoff's spec check of the modulator, as it prints it | 4,162 s |
| of which signoff's faults, ten entries, as it prints it | 449 s |
| of which DRC, LVS and extraction, as signoff prints them | 51 s, 43 s and 77 s |
| make check (ring check and the test suite, a file per core) | 314 s |
| total | 4,952 s |

The machine ran slower that day than on the day of 827cf0c's run (70.9 min): one states
run at tt_27 alone on one core took 43.3 s, against 23.7 s a run in 827cf0c's CI. A clean
clone of 827cf0c, started on two other cores while this run was in its spec check and
stopped before its faults, gives a same-day comparison, CPU seconds a run from the run
folders of both:

| Bench | 827cf0c, same day | 1b4ff5c |
|---|---|---|
| states | 49.3 | 49.2 |
| trim | 159.5 | 172.8 |
| wakeup (at 1.2 V) | 346 | 288 |
| levels | 74.7 | 53.8 |
| bias | 67.6 | 38.3 |
| vga_ota | 51.8 | 34.3 |
| buffer | 48.3 | 21.5 |
| ota_tails | 15.6 | 4.2 |
| powerdown | 27.2 | 25.4 |

The two runs shared the machine for most of that time, so a figure moves by some 10 %
with the load: the wakeup bench does more work than before (its settled .tran) and read
faster. Against 827cf0c's run the faults went from 1,457 s to 449 s.

Each bench as runs times CPU seconds a run, from the run folders of that CI run (two runs
at once on two cores, so a folder's time is about one core's):

| Bench in the spec check | Runs | CPU seconds |
|---|---|---|
| wakeup | 9 (7 corners, 2 at 1.08 V) x 303 | 2,723 |
| states | 47 (7 corners, 40 samples) x 49.2 | 2,312 |
| trim | 7 x 173 | 1,210 |
| levels | 9 x 53.8 | 484 |
| bias | 9 x 38.3 | 344 |
| vga_ota | 9 x 34.3 | 309 |
| ladder | 9 x 24.0 | 216 |
| ota_tails | 47 x 4.2 | 198 |
| powerdown | 7 x 25.4 | 178 |
| buffer | 7 x 21.5 | 150 |
| ota_array | 47 x 2.6 | 124 |
| bias_spread | 40 x 0.9 | 34 |
| buffer_offset | 40 x 0.8 | 30 |
| total | | 8,312, 4,156 s on two cores |

| Fault entry | Reruns | CPU seconds |
|---|---|---|
| buffer_tail_wake | wakeup at ss_m40 and 1.08 V | 317 |
| buffer_tail_control | wakeup at ss_m40 | 298 |
| window_reset | levels at ss_125 | 74 |
| quarter_switch | states at ss_125 | 59 |
| bias_restart | bias at ss_125 | 35 |
| metal1_spacing | ota_array and ota_tails GDS, DRC | 35 |
| buffer_tail_settle, buffer_tail_slew | buffer at ss_m40 | 24 and 21 |
| guard_ring, tail_strap | one GDS each, ring check and LVS | 4 and 4 |
| total | | 871, 449 s on two cores |

What made it cheaper (review C1 to C4, the design review's Review of the CI cost plan):
every fault that reruns a bench fails an own row at the one corner where it shows most,
in place of all seven, and a layout fault rebuilds only the GDS that its check reads. The
cell benches watch shorter windows at coarser steps where their measure allows; each
cut was run before and after at tt_27 and ss_m40 on one core on 24 December 2026, and
moved no time there by more than 0.053 ns and no level or current by more than 0.1 %
(the bias bench, run at every corner, moved settle_ns by 0.15 ns at ss_125):

| Bench | What sets its time | CPU s a run at tt_27, before and after | Largest move |
|---|---|---|---|
| ladder | the wake-up and code-change .tran: 720 ns at 50 ps, now 395 ns at 200 ps (14,465 points to 2,079) | 68.0 to 19.0 | path_settle_ns 0.034 ns at tt_27 |
| buffer | three .trans: restarts watched 50 ns each and a 100 ps step, the slew step from 2 ns (36,219 points to 10,909) | 59.8 to 21.8 | restart_delay_ns 0.006 ns at ss_m40 |
| bias | one .tran of 196 ns at 50 ps with a third restart (9,538 points to 3,970) | 73.7 to 35.3 | tail_wake_ns 0.053 ns at ss_m40 (settle_ns 0.15 ns at ss_125) |
| levels | the .tran, 320 ns to 225 ns (6,504 points to 4,604) | 60.6 to 48.0 | restart_long_settle_ns 0.001 ns at ss_m40 |
| ota_tails | the steering, moved from the 65 ns wake-up .tran to an 11 ns one from the settled large state | 13.5 to 4.5 | under 0.001 ns |
| vga_ota | 50 operating points, now 34: the large state's branches are read at its .ac's operating point | 49.1 to 35.0 | none |

The wakeup bench adds a 12 ns .tran of about 1,051 points from the enabled operating
point for the measure of review C2, about 5 % of its run; the least-squares fit of each
period on the simulator's own time points, which came after the run above, takes about
1 s of Tcl a run; its record's step is not a lever
(F30). The states and trim decks already skip the plain Newton start of each .ac and
solve no .op of their own; a trial of two passes, states 0 and 15 by gmin stepping and
the others from nodesets at the nodes that those two share, cut a states run by about
12 % (96 to 85 CPU seconds for tt_27 and ss_125) and agreed within 0.002 points of EVM
and 0.0001 of ratio there, but repeat_pct moved from 0 to 0.006 % and no mismatch sample
was run, so it was not taken.

The rest is out of reach without dropping a corner or a sample: the wakeup, states and
trim benches are 75 % of the spec check's CPU time, at the step that the wake-up record
needs and with one operating point a state.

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
