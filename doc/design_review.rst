Design review
=============

The first cases were found in the plan before design work, by reading and hand
calculation with a few single-device ngspice runs. Later cases came from a second reading of the plan and from
characterisation of the cells as they were built. F4 to F8 came from a separate review
of the change in F2, which worked cases through it with the kit's models. Each row names the failing case, the
fix and the test or run that covers it. Where that part is not built yet, the row names
the cell or bench that will cover it, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The quads joined the OTA output level (0.45 V at ss_m40) to the TIA input level
       (0.7 V), where a 10 um switch measures 1.66 kohm to 35 kohm.
     - serious
     - Both sides of each quad are AC-coupled with cap_cmim. The switch channels are
       biased at 0.25 V through rppd, and each switch is about 40 um.
     - states bench of the block at every corner in signoff run, core_states at ss_m40
       and 1.08 V (signoff sim); the switches are 20 um (F23)
   * - R2
     - b2 steered five pairs, about 1.25 % of ratio per mV, so 1 mV of buffer offset
       used the whole mismatch budget.
     - serious
     - The switchable units are steered digitally by b2_sel. Only the trim unit follows
       b2, through a degenerated steering pair.
     - ota_array bench (large and small states by tail switching); vga_ota bench, 0.033 %
       of ratio per mV at tt_27; evm_8psk_mismatch and evm_16qam_mismatch on the block
       in signoff run, at most 4.02 % and 3.74 %
   * - R3
     - The TIA needed gm/Id of 20 and the reference rose 52 % at ff_125, so the supply
       current reached 13 to 18 mA.
     - serious
     - TIA at 1.5 mA a side with Rf of 200 ohm, typical total at most 7.9 mA. The bias
       cell is characterised first and gets a CTAT branch if its rise stays above 40 %.
       It has one: the reference rises 21 % from tt_27 to ff_125 (F12).
     - bias rows at every corner in signoff run; supply_current on the block, at most
       10.73 mA at ff_125
   * - R4
     - A trim LSB of 3 % of ratio and the worst of 40 samples gave 5.3 % EVM.
     - serious
     - Target ratio 2.68, trim step of about 1.07 %, ratio sigma at most 0.4 %.
     - ota_array_ratio row holds the array's ratio inside 2.64 to 2.72; the trim bench
       prints each code's ratio (steps of 0.55 to 0.85 %); both mismatch rows on the block
   * - R5
     - A tail whose diode current fell to zero kept 1.4 to 2.9 % of its current 5 to
       10 ns later, and the symbol EVM moved by 1.7 points.
     - serious
     - Tail gates switch between a low-impedance bias line and vss. The trim replica
       keeps each branch above 30 %. Superseded by F2: no tail gate switches at all.
     - ota_tails switching rows at every corner; evm_record_gap (not built)
   * - R6
     - A ring check keyed to a marker that Magic does not write passes on nothing, and a
       patched Magic script changes nothing that signoff reads.
     - serious
     - The ring check finds gates from drawn layers, with a count table per cell. Every
       layout fault has a build that remakes the GDS.
     - metal1_spacing and tail_strap faults (rebuilt with make -B layout, caught by
       drc and lvs); guard_ring fault (caught by the ring check in signoff's faults);
       the ring check's own tests in make check
   * - R7
     - The buffer tail at a fifth still settles in about 26 ns, and in the large state
       the envelope does not depend on b2.
     - serious
     - The wakeup bench runs a small-vector state, and the fault has entries on wake_up
       and control_settling, and two on the buffer bench (D3).
     - buffer_tail_slew, buffer_tail_settle and buffer_tail_control caught in signoff
       run's faults; buffer_tail_wake is not caught and is listed in signoff/pending
       (D3); see also S3
   * - R8
     - Load, pair and tail needed 1.15 V at ss_m40, more than the 1.08 V crossing.
     - serious
     - A sink current through Rg holds the load's gate 0.2 V below its drain, so the
       stack needs about 0.95 V.
     - vga_ota_headroom_low_supply at ss_m40 and 1.08 V (71 mV) in signoff run; F15
   * - R9
     - Rf ties the TIA nmos gate to its drain, so in power-down the pmos load was the
       only off device, about 0.9 uA at ff_125.
     - serious
     - A pmos header above the TIA loads is off in power-down.
     - powerdown bench at every corner, 3.71 uA at ff_125, and the split by instance in
       make study (doc/modulator.md)
   * - R10
     - CI would have taken about 95 minutes on two cores.
     - serious
     - The trim search moved to its own bench, the states share one deck, the mismatch
       rows run at tt_27 only, and the .tran step is 1/20 of a period.
     - .ci/run prints the time of every step; the trim bench runs without samples, the
       states and trim decks take each state's operating point from its .ac alone, and
       the block's wake-up .tran takes 16 points a period, which gave the same settle
       times as 20 within 0.01 ns at tt_27 and ss_m40 for a fifth less time
       (doc/modulator.md)
   * - M1
     - A cold power-down current near 1e-5 uA can read as a figure without its prefix.
     - minor
     - The powerdown bench lists idd_ua in its as_printed.
     - powerdown bench in signoff run, 0.0014 uA at ss_m40
   * - M2
     - The plan had the project read device sizes back from the extracted netlist.
     - minor
     - Each case's schematic is written from the generator's arguments, and signoff's
       LVS compares W, L and fingers.
     - ota_array LVS (16 pairs and 32 dummies, sizes matched)
   * - M3
     - In power-down the loads, the on switches and the TIA nmos formed a DC stack with
       no off device.
     - minor
     - AC coupling of both sides of the quads, and the TIA header.
     - powerdown bench in signoff run, at most 3.71 uA in any state at any corner; the
       split by instance in make study
   * - M4
     - The stretch compression row has no corners key and runs at all seven corners.
     - minor
     - The compression bench uses few power points and its time is measured.
     - compression bench (not built)
   * - S1
     - With alterparam and reset, plain ngspice draws new mismatch unless the seed is
       set again, so the 16 states of one sample would belong to 16 chips. A run of two
       sg13_lv_nmos from mos_tt_mismatch with only setseed showed a new draw after each
       reset. Under signoff each run is one sample and its deck carries .option seed,
       so the draw held across alterparam and reset (two samples with signoff sim).
     - serious for plain ngspice
     - The states bench sets each state with alter on the control sources, without
       reset, and repeats the first state at the end to show the same phasor. The
       ota_array bench already switches its states this way.
     - states bench in signoff run, whose measure fails if the repeat differs by more
       than 0.05 %
   * - S2
     - The gain estimate of -5 dB for one vector assumed in_ip and in_in driven in
       antiphase. From a single-ended input the pair gives half of that, so one vector is
       about -11 dB and large I plus large Q about -8 dB, which leaves about 4 dB, not
       10 dB, to spend.
     - serious
     - gain_db is measured with only in_ip and in_qp driven and in_in and in_qn
       terminated in 50 ohm. The margin is 4 dB and is not spent on lower current.
     - gain on the block's states bench in signoff run, at least -8.06 dB
   * - S3
     - In the mixed state b2_sel = 0, b3_sel = 1 a replica still fully steered at 50 ns
       moves the envelope by 3.5 % or 4.7 %, so wake_up passes, while with both vectors
       small the same fault gives 33 %.
     - serious
     - The wakeup bench and the buffer-tail fault run with b2_sel = b3_sel = 0.
     - wake_up, control_settling, core_wake and core_rewake on the block's wakeup bench
       (both vectors small) at every corner; the buffer-tail fault on it is caught on
       control_settling and not on wake_up
   * - D1
     - Benches held the current and the trim range with flat ideal bias, so a core
       drawing 8.5 mA passed an 11 mA row that the measured reference rise takes to
       12.9 mA at ff_125, and the trim span looked wider than it is.
     - serious
     - bias_reference is built and characterised first, on its schematic at the seven
       corners, and later benches take their bias from it. Its bench loads each tail
       output with an extracted ota_tails.
     - bias rows at every corner in signoff run; vga_ota, core and block benches fed
       from bias_reference
   * - D4
     - A slope row of 0.08 % of ratio per mV contradicted the trim budget: with taps 20 mV
       apart, a step of at most 1.1 % needs at most 0.055 % per mV.
     - serious
     - The OTA bench prints the ratio at each of the sixteen ladder levels, and its rows
       hold the largest step to 1.1 % with a spare code on each side of 2.68. The
       degenerated pmos replica gives 0.67 to 0.86 % a step and 0.029 to 0.036 % per mV
       at the seven corners, and 1.07 % at ss_m40 and 1.08 V.
     - vga_ota_step and vga_ota_range at every corner in signoff run
   * - D2
     - The core's mismatch rows would re-trim every sample if the states bench searched
       the level itself, so each sample would sit at 2.68 and the worst of 40 would not
       show.
     - serious
     - trim/search.tcl (make trim) picks the trim code per corner on the nominal
       schematics with the trim bench and writes trim/codes.csv, which says that it is
       generated. The states bench reads the code of its corner, and every mismatch
       sample takes the tt_27 code.
     - evm_8psk_mismatch and evm_16qam_mismatch in signoff run; trim_current fails on a
       stale code
   * - D3
     - The buffer tail at a fifth might pass both wake_up and control_settling, because
       with both vectors small the envelope needs b2 within only about 94 mV.
     - serious
     - The buffer bench has its own slew row, 16 V/us from vss to the top of the trim
       range (0.4 V in the 25 ns left after the reference), measured on an input step
       with the buffer awake, and a settling row of 30 ns from enable on the real
       reference. With the fault the buffer slews at 12.0 to 23.4 V/us and settles in
       29.2 to 54.0 ns over the seven corners, slowest at ss_m40, where both own
       one-corner rows fail (the control document, Faults). The buffer is not slowed.
     - buffer_tail_slew and buffer_tail_settle in signoff run's faults, on
       buffer_slew_at_ss_m40 and buffer_settle_at_ss_m40. On the block the faulted
       buffers settle b2 and b3 in 25.9 ns (ff_125) to more than the cold segment
       (ss_m40) against 30 ns, so buffer_tail_control is caught on
       control_settling_at_ss_m40. At 1.2 V the envelope moves by at most 0.56 ns; only
       at ss_m40 and 1.08 V does the faulted cold segment end 1.6 % below the settled
       envelope and read its whole 55.96 ns, so buffer_tail_wake is caught on
       wake_up_at_ss_m40_low_supply (the modulator's document, Faults on the block).
   * - D5
     - A hand comparison that flags only a factor of 2 would pass a supply figure that
       misses a whole branch.
     - serious
     - The core's supply current is compared with the budget line by line within 30 %
       (doc/modulator_core.md). At tt_27 every line holds, the TIA at 3.77 mA against
       3.0 mA (+26 %) because of its common-gate inputs (F22).
     - core_supply.sp and the block's split by instance in make study (every line
       within 30 % at tt_27, doc/modulator.md); core_supply and supply_current in
       signoff run
   * - D6
     - The plan's first TIA (Rf 200 ohm, 40 um) gave one vector -14.7 dB at tt_27 in a
       rough path simulation, which left the gain row no margin.
     - serious
     - Superseded by D7 and then by F22: the core's TIA has common-gate inputs.
     - gain on the block's states bench in signoff run, at least -8.06 dB
   * - D7
     - With the real OTA, the D6 TIA at Rf 300 ohm left the gain row under 1 dB of margin
       at the hot corners, so the plan moved to Rf of 450 ohm.
     - serious
     - On the core, Rf of 450 ohm was not enough either (F22). The core's gain is at
       least -10 dB on its schematic at every corner, the worst -7.94 dB at ss_125.
     - gain on the block's states bench in signoff run, at least -8.06 dB; the comparison with the plan's Gain estimate in
       doc/modulator_core.md
   * - F1
     - The plan gave the three fixed units a straight pair only, so the gate-drain
       feedthrough of three pairs was not cancelled. The small state then lagged the
       large state by 3.1 deg in the schematic and 3.9 deg after extraction (plain
       ngspice, bench/ota_array.sp without the three added crossed tails, on the
       schematic and the extracted netlist of commit 02cf259, mos_tt, 27 C), against an AM-PM allocation of 1.2 deg.
     - serious
     - Every unit has a crossed pair. Those of units 1 to 3 are never driven. The same
       schematic run then gave 0.00 deg, and the extracted array gives at most 0.06 deg
       at every corner.
     - ota_array_phase row at every corner in signoff run
   * - F2
     - Gate-switched tails on one bias line, as the plan had them, with tails of 20/1 um
       and transmission gates of 8 and 16 um: on each b2_sel change the line dips and the
       fixed tails lose 40 to 48 % of their current, return to within 1 % after 3.4 to
       4.7 ns and still err by 0.13 to 0.76 % at 5 ns, and the newly switched tail takes
       3.9 to 4.9 ns to reach 1 % (make study, bench/study/tail_gate_switching.sp at
       mos_tt 27 C, mos_ss -40 C and mos_ff 125 C). A second reference diode for the
       switched tails keeps the fixed tails still, but the ratio then follows the ratio
       of two reference branches one for one.
     - serious
     - Every tail gate is static. Units 6 and 7 and the trim unit's steer_c tail are
       steered at the drain by nmos switches, and units 1 to 5 and the steer_s tail have a
       series switch that also cuts them in power-down. The steered tail reaches 1 % in
       0.21 ns and the fixed tails are back within 0.1 % in 0.49 ns at every corner.
     - ota_tails_switch_on, ota_tails_switch_off and ota_tails_fixed_settle at every
       corner in signoff run
   * - F3
     - The first ota_tails layout fed the mirror's source bus from one end. Without any
       mismatch the units then differed by 0.52 % (spread of units 1 to 7, extracted,
       tt_27, commit fb7bd21), which is more than their random sigma.
     - serious
     - The source bus is Metal1 and Metal2, 4 um wide, and joined to the guard ring along
       its whole length. The spread is now 0.04 to 0.09 %.
     - ota_tails_systematic at every corner
   * - F4
     - A review of F2 found the OTA's ratio sigma at 0.55 % against the 0.4 % of the EVM
       budget (200 samples of one OTA's tails, switches and pairs, plain ngspice,
       mos_tt_mismatch, 27 C). Of that, 0.43 % comes from the trim unit on a 50 uA replica
       with 1:4 diodes and 0.31 % from the unit tails. The plan without F2 gives 0.54 %.
     - serious
     - The steering replica is to run at 200 uA into 1:1 diodes the size of a tail, with
       longer devices (0.30 % measured at the review with 40/2 um). It belongs to
       ota_steer, not built yet.
     - ota_tails_unit_mismatch for the tails; vga_ota mismatch rows (not built)
   * - F5
     - Tails sized by area do not reach their sigma in the kit's mismatch model. The unit
       sigma was 0.68 % at 20/1, 0.65 % at 40/1, 0.60 % at 80/1 and 0.33 % at 20/2 um
       (40 samples, schematic, mos_tt 27 C), because the 2 nm length error and the lower
       gm/Id of a long device count more than the area.
     - serious
     - The tails are 20/1.5 um, and each size is checked by Monte Carlo. The unit sigma is
       0.455 % on the schematic and 0.351 % extracted.
     - ota_tails_unit_mismatch, 40 samples at tt_27
   * - F6
     - Longer tails load the bias line. With an ideal 200 uA step the L = 1.5 um tails
       reach 1 % after 12.6 to 12.7 ns at the hot corners (extracted), against the 10 ns
       that the wake-up budget leaves them.
     - serious
     - The bias reference must boost the tail line for the first nanoseconds after enable.
       Until it does, the row stays open with its worst figure.
     - ota_tails_wake at every corner, listed in signoff/pending
   * - F7
     - With the inputs at 0.8 V the tails sit in triode at ss_m40 and 1.08 V: the tail
       drain is at 0.11 V and a unit carries about 150 uA, and the unit's gm is 11 % below
       its peak. At the input common mode that gives the peak (about 1.0 V), the 10 um
       switch drops 31 to 33 mV, not the 12 to 15 mV first estimated.
     - minor
     - vga_ota is to set the input common mode near 1.0 V and budget 35 mV for the switch
       in the stack.
     - vga_ota crossing at ss_m40 and 1.08 V (not built)
   * - F8
     - The decoder that makes large and small adds single off devices in power-down, about
       0.26 uA for two OTAs at ff_125, which the power-down table does not list.
     - minor
     - Narrow minimum-length output devices, and a row for the decoder in the power-down
       table.
     - powerdown bench (not built)
   * - F9
     - rivec::pair kept its Metal2 tracks 0.21 um apart at every finger width. From about
       1.9 um of finger a track is over 0.39 um wide and Mn.e asks for 0.24 um. A pair at
       2 um gave four Magic DRC errors that the kit's KLayout deck, as signoff runs it,
       does not report.
     - serious
     - The pair, like the mirror, takes the wide-line space once a track would pass
       0.39 um. Six wide-finger cases (layout/wide_cases.tcl) must show a Magic DRC count
       of zero in make check, which stands in for Mn.e.
     - wide-finger cases and the track tests in make check
   * - F10
     - The bias reference's start-up misses 5 ns at the hot corners: 9.3 to 11.2 ns at
       tt_125, ff_125 and ss_125 (signoff run, schematic). Its detector lets the loops go
       near 0.7 V of pmos line, where they still carry little current.
     - serious
     - Fixed in the second version of the cell (doc/bias_reference.md): loops of five
       to twenty times the area at three to six times the current, a 1.5 ns start pulse
       on both lines of each loop, and a follower that presets the master line to a
       small replica of the master for about 4 ns. The reference starts in 3.18 to
       4.34 ns at the seven corners (signoff sim, schematic). At ss_m40 and 1.08 V it
       takes 7.14 ns (bias_start_low_supply, open).
     - bias_start at every corner; bias_start_low_supply at 1.08 V, listed in
       signoff/pending
   * - F11
     - The input and quad levels come from a divider of about 60 kohm. With the plan's
       2 kohm feeds and coupling capacitors on them, vcm takes 291 ns and vquad 521 ns to
       come within 1 % (plain ngspice, bench/bias.sp, mos_tt, 27 C), against 15 ns in
       the wake-up budget. A stiff divider switched on by the kick alone left vquad at
       0.12 V when the kick ended.
     - serious
     - Each level has its own driver (level_driver_cm, level_driver_quad), and the feeds
       are shorted during a wake window of its own (W1, W3). Both levels now come within
       1 % in 17 to 25 ns at five corners; see F20 for the two hot ones.
     - level_settle and level_settle_low_supply at every corner in signoff run
   * - F12
     - A constant-gm loop alone rose 61 % from tt_27 to ff_125 in this cell (plain
       ngspice, its resistor voltage over its resistor), above the 40 % of the plan.
     - serious
     - A Vgs/R loop of the same current, falling with temperature, is added to it. The
       reference then rises 21 % and stays between 0.87 and 1.21 of its tt_27 value at
       the seven corners (19 % and 0.88 to 1.19 before the sinks had drain switches).
     - bias_ref_current at every corner in signoff run
   * - F13
     - In power-down the pull-ups hold the pmos lines at vdd, so every nmos below such a
       line has vdd on its drain. The tail feeder (20/1 um) leaked 0.79 uA and the cell
       1.46 uA at ff_125 (plain ngspice, mos_ff, 125 C).
     - serious
     - Each such nmos has an off switch in series. The master diode and the tail feeder
       switches both drop 3.0 mV, so their ratio holds, and the loop switches 1.5 mV (plain
       ngspice, mos_tt, 27 C). The cell draws at most 0.476 uA, 5 % under its row.
     - bias_power_down at every corner in signoff run
   * - F14
     - The two tail outputs of the bias reference (40/1 um pmos each) differ by 0.41 %
       sigma (40 samples, schematic, tt_27, signoff sim; 0.38 % with the sinks' drain switches,
       whose devices change the draws), and each OTA's gain follows its
       tail current, against 0.4 % of I against Q gain sigma in the EVM budget for
       everything.
     - serious
     - Open. Four times the area of each tail output halves it; the cost is the
       capacitance of the pmos line of the tails, which the tail wake already misses on.
     - evm_8psk_mismatch and evm_16qam_mismatch (not built)
   * - F15
     - The OTA stack has no room at hot corners. A 20/1.5 um tail needs a vdss of 0.34 to
       0.36 V at 125 C, so with the inputs at 0.98 V the tail sat 23 mV below it at
       ss_125 (schematic, signoff run). With vcm at 1.09 V every corner keeps 53 mV, but
       ff_125 at 1.08 V keeps 31 mV and slow transistors with low rppd at 125 C keep
       -5 mV, where the three margins add up to only 150 to 250 mV.
     - serious
     - vcm is 1.09 V (0.91 of vdd). The two crossings stay open. Tails of 40/1.5 um with
       20 um switches gave 93 and 123 mV there (plain ngspice, schematic), at twice the
       tail line's capacitance.
     - vga_ota_headroom at every corner and vga_ota_headroom_low_supply at ss_m40 and
       ff_125 at 1.08 V in signoff run; the crossing listed in signoff/pending
   * - F16
     - The bias bench held every sink at 0.6 V, so its power-down figure left out the
       sinks. In the block the replica's pull-up and the loads' floating drains put vdd
       on them, and one OTA drew 1.33 uA at ff_125 with en low (vga_ota bench, plain
       ngspice).
     - serious
     - Each sink has an off switch at its drain, and the bias bench measures the sinks
       with vdd on their drains, 0.20 uA at ff_125. The OTA then draws 0.48 uA.
     - bias_sink_leakage and bias_power_down at every corner in signoff run
   * - F17
     - With in_n terminated, half of the drive is common mode, and any imbalance between
       the outputs turns it into the same differential error in both states. The OTA's
       ratio sigma is 0.58 % (40 samples, tt_27, signoff sim) against 0.4 %. The single
       2/1 um level-shift sinks give 0.21 % of it and the array 0.27 %, against 0.13 % in
       its own bench (plain ngspice, mismatch per device through mm_ok).
     - serious
     - Open. With the inputs driven in antiphase the ratio sigma is 0.34 %. Level-shift
       sinks of nine units cut their share to 0.07 % but slowed the bias start-up at
       tt_27 from 3.6 to 6.5 ns, so they were not kept.
     - core_evm_8psk_mismatch and core_evm_16qam_mismatch in signoff run
   * - W1
     - A follower of the buffer's kind, compensated for 0.1 pF, cannot drive the 4.4 pF
       of vcm or the 12 pF of vquad with the feeds shorted and stay stable.
     - serious
     - A driver per level, each a flipped voltage follower whose output devices are sized
       for the load, with a stiff copy of the reference's divider joined to its output
       while the window is open (doc/level_driver.md).
     - level_settle, level_offset and bias_cm_level, bias_quad_level at every corner
   * - W2
     - The kick's delay node only discharged through its 30 kohm, so en low for 5 ns at
       tt_27 gave no second kick and the reference stayed off. The cell as built shows it
       with the reset removed: the restart after 5 ns never came at tt_27 and ss_m40
       (bench/bias.sp, plain ngspice).
     - serious
     - An nmos empties each delay node as soon as en falls. The bias bench restarts
       after 5 and 20 ns of power-down, and every restart is at most 0.51 ns slower than
       the cold start (second version of the cell). In that version the start and preset
       delays are short enough to empty through their own rppd, so their resets are
       not what the restart needs; the node that holds its charge is the wake window's
       MOS capacitor, whose only path is its reset nmos. A second planted case went
       there: without that nmos the window closes at once after a short power-down.
     - bias_restart at every corner; the window_reset fault (the window's reset
       removed) is caught on level_window_short in signoff's faults. The first planted
       case, bias_restart (the kick delay's reset removed), stays in the fault list and
       is not caught: with it every restart is at most 0.21 ns later than the cold
       start, so it is listed in signoff/pending
   * - W3
     - The kick was too short to end any shorting at the hot corners.
     - serious
     - A wake window from a delay of its own, twice the kick's, reset when en falls:
       16.2 to 24.9 ns with the drivers' switches on it.
     - level_window_short and level_window_long at every corner
   * - W4
     - The charge table had the OTA side moving the wrong way.
     - serious
     - The driver's charge while the window is open is measured and compared per node:
       4.82 pC net for vcm against 4.80 pC, and 4.19 pC net for vquad against 4.17 pC
       at tt_27.
     - doc/level_driver.md, comparison at tt_27
   * - W5
     - nmos feed switches for vcm have 0.11 V of gate drive.
     - serious
     - pmos feed switches for vcm in vga_ota, and nmos for vquad in switch_quad and
       summing_tia.
     - level_settle at every corner; core_wake and core_rewake at every corner
   * - W6
     - A level driver's output pmos was one wide off device in power-down.
     - serious
     - Every supply of a driver is cut by a series pmos, two in series in
       level_driver_cm whose source device is on in power-down. The window copies still
       leak (F21).
     - level_power_down at every corner
   * - F18
     - A replica diode standing on the quad tap put 10 to 14 mV between vquad and the tap
       (plain ngspice, mos_tt, 27 C): the diode works at its gate-source voltage and the
       flipped follower's input device at 0.24 V, and the matched sink that takes the
       diode's current back from the 10 kohm tap was 6 % short.
     - serious
     - The quad driver's gate line comes from an error amplifier against a half-size
       replica of the whole output stage, so the tap carries no current. The input driver
       keeps the diode, with its source device sized so that the fold sits near the gate
       line and a low-density source for the returned current. The worst offset is
       5.1 mV (ss_m40).
     - level_offset at every corner
   * - F19
     - A driver whose bias is raised while the window is open, as the plan had it, moved
       its level when the window closed: tenfold bias moved the gate line by the input
       device's change of gate-source voltage, and the output followed by 10 to 30 mV;
       a raised standing current alone left a step that the fold could only follow at
       7 uA (plain ngspice, mos_tt, 27 C).
     - serious
     - The bias is not raised. While the window is open the output is joined to a copy of
       the divider at a fifteenth or thirtieth of its resistance, which sits at the same
       fraction of vdd, and the join opens before the copy's bottom is cut.
     - level_settle and level_restart at every corner
   * - F20
     - At tt_125 and ss_125 the reference starts 10 to 12 ns after en (F10), the OTA
       drains are still falling when the window closes, and vquad comes within 1 % only
       26.7 and 31.9 ns after en (signoff run, schematic); ss_m40 at 1.08 V takes
       29.2 ns.
     - serious
     - Open. A vquad follower of twice the width (110 uA instead of 59 uA) gained 1 to
       3 ns at those corners (plain ngspice) and was not kept. With the second version of
       the reference (F10, R1 and R2 of the review of the reference redesign) the levels
       settle in 17.1 to 24.5 ns at six corners, and in 26.9 ns at ss_125, where vquad is
       still being charged through the quad driver's window copy when the window closes
       at 19.0 ns. At ss_m40 and 1.08 V they take 34.3 ns, after a 7.1 ns start of the
       reference. A stiffer window copy is the next step; it costs power-down leakage
       (F21).
     - level_settle and level_settle_low_supply, listed in signoff/pending
   * - F21
     - The window copies need switches 15 and 30 times as wide as the divider's, and in
       power-down their top switches leak into the copies: both drivers draw 1.02 uA at
       ff_125 against 0.2 uA (signoff run, schematic).
     - serious
     - Open. Stacking the copies' bottom switches too did not lower the total.
     - level_power_down, listed in signoff/pending
   * - F22
     - The plan's Gain estimate came from a path with one OTA on the summing node. In the
       core the other quad's on switches tie the summing nodes to the other OTA's output,
       about 100 - j80 ohm a side at 5.4 GHz, against the shunt TIA's input of about
       217 ohm a side, so only 24 % of the OTA's short-circuit current reached the TIA.
       With the plan's TIA (60 um, Rf 450 ohm) the gain row was -12.6 dB at tt_27 and
       -14.7 dB at ss_125 (plain ngspice), below the -12 dB limit.
     - serious
     - Each side of the TIA is a common-gate stage, each gate fed from the other side's
       input through 0.49 pF, AC-coupled into a shunt-feedback stage. The summing nodes
       then sit near 75 ohm a side. The attempts are in doc/modulator_core.md.
     - core_gain at every corner in signoff run
   * - F23
     - The plan sized the quad switches at 40 um for their on-resistance, but their
       capacitance on the OTA outputs and the summing nodes costs more gain: 20 um
       switches give 0.65 dB more gain than 40 um at tt_27 and ss_125 (plain ngspice).
     - minor
     - The switches are 20 um. They measure 50 ohm at tt_27 and 87 ohm at ss_m40 and
       1.08 V (switch_on.sp in make study).
     - gain on the block's states bench in signoff run, at least -8.06 dB; ss_m40 at 1.08 V with signoff sim
   * - F24
     - The core's supply current spreads by 0.32 mA sigma (3.7 %) over the 40 mismatch
       samples at tt_27 (signoff sim). At ff_125, where it is 10.64 mA, a sample about
       one sigma high would exceed the core's 11 mA if the spread scales with the
       current. The supply rows are held at the corners only, so no row shows it.
     - minor
     - Fixed by the reference's second version, whose current spreads by 1.55 % sigma at
       the master line instead of 4.2 %: the core's supply spread by 0.152 mA sigma over
       40 samples (signoff sim, schematic), and by 0.185 mA on the draw of the final
       netlist in CI, against 0.16 mA. Open.
     - core_supply_spread (at most 0.16 mA) and bias_ref_spread (at most 2 %)
   * - F25
     - The buffer's offset spreads by 6.82 mV sigma over 40 samples at tt_27 (signoff run,
       schematic), against the 2 mV that the plan allows. The bottom mirror of the folded
       summing stage (3/0.5 um, over 20 uA) sets most of it and both input pairs the rest.
       At about 0.033 % of ratio per mV it adds about 0.23 % of ratio sigma to each vector.
     - serious
     - Open. A larger or degenerated mirror cost the tracking row at ss_125 (-10.6 and
       -12.6 mV), and four times the pair area cost phase margin or 4 to 8 ns of wake-up
       (three versions in doc/control.md).
     - buffer_offset_mismatch, listed in signoff/pending
   * - F26
     - At ss_m40 and 1.08 V, b2 and b3 come within 1 % 30.2 ns after enable on the ladder
       bench, whose bias sinks switch on at en, against 25 ns; the buffer alone takes
       29.6 ns there on the real reference (signoff sim).
     - serious
     - Open, kept as a row. The buffer's bias lines come up more slowly at low supply.
     - ladder_path_settle_low_supply, listed in signoff/pending
   * - F27
     - Each buffer draws 117 uA at tt_27 and 159 uA at ff_125 (signoff run, schematic)
       against the 50 uA of the supply budget. The tails are about 20 uA each for the
       slew, the folding sources 20 uA, and the class-AB gate stacks 10 uA each so that
       their lines come up within the wake-up.
     - minor
     - Accepted: the specification's buffer_quiescent row holds (200 uA), and both
       buffers and the ladder add about 0.37 mA at ff_125 to the core's 10.51 mA, under
       the 12 mA of the block.
     - buffer_quiescent at every corner; supply_current on the whole block (not built)
   * - F28
     - The tap and vref take 14 to 19 ns to come within 1 % after enable, against about
       6 ns for the string and tree alone, because the buffers' input pairs kick the tap
       while the buffers start (signoff run, schematic). With vref's loads on an ideal
       source they take as long, so the steering replicas are not the cause.
     - minor
     - None needed: the ladder's wake-up row allows 30 ns, and b2 and b3 come within
       1 % in at most 21.3 ns on the ladder bench.
     - ladder_wake and ladder_path_settle at every corner
   * - F29
     - The eight feed switches of the wake window sit on the OTA gates, the quad
       channels and the summing nodes, and cost 0.068 to 0.077 dB of the core's gain
       over the seven corners (core_states before and after, signoff sim). The
       ratio moved by at most 0.004 % and neither EVM by more than 0.0003 points.
     - minor
     - Accepted: within the 0.1 dB allowed for them. They keep the sizes that the
       levels bench had (4 um pmos, 2 um nmos); smaller switches were not tried.
     - core_states rows at every corner; the before and after table in
       doc/modulator_core.md
   * - F30
     - The .tran record of the core reads 2.0 to 2.9 % below the .ac phasor of the same
       state at every corner with a step of a twentieth of a carrier period; at tt_27
       it is -2.1 % at 20 mV and -2.0 % at 10 mV of drive, and -0.4 % with a fortieth
       (plain ngspice). It is the step, not compression, and the symbols bench of the
       whole modulator will see it too.
     - minor
     - None for the wake-up rows, whose band is taken about the record's own final
       value. The envelope measure stops if any segment is more than 5 % from the
       phasor.
     - core_wake_ac_gap_pct printed at every corner; evm_record_gap on the symbols
       bench (not built)

Review of the reference redesign
--------------------------------

The plan's review of the reference redesign and layout plan names its findings R1 to R6.
R5 and R6 belong to the layout steps. R1 to R4 are taken by the second version of the
bias reference (doc/bias_reference.md); the figures are from signoff sim on the schematics,
run of 23 December 2026 on the tree of the change that made that version.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Finding
     - What was done
     - Run that covers it
   * - R1
     - The levels settle about 1 ns after an RC wake window that closes at 24.9 ns at
       ss_125 and 26.3 ns at ss_m40 and 1.08 V.
     - The window closes when a MOS capacitor charged by copies of both loops crosses an
       inverter threshold: 15.9 to 19.1 ns at the seven corners and 17.2 and 21.4 ns at
       the two crossings, loaded by both drivers; 16.4 to 20.6 ns at the four crossings
       of passives against transistors. level_window_long is 23 ns. The levels still
       miss 25 ns at ss_125 (26.9 ns) and at ss_m40 and 1.08 V (34.3 ns), F20.
     - levels bench at every corner and at both crossings (level_window_short,
       level_window_long, level_settle, level_settle_low_supply); the levels crossings
       in make check
   * - R2
     - The wake-up table counted the tail lines from the reference's start.
     - bias.sp prints tail_ready_ns from en, and the row bias_tail_ready holds it to
       15 ns: 11.5 to 14.0 ns. The kick that boosts the tail lines is now a delay of
       its own, 5.9 to 9.0 ns, whose length was chosen among 34 to 58 um of rppd for
       the least tail time over the corners; the line settles its last few percent by
       itself after it. A boost that ends on the line's own state was not built.
     - bias bench at every corner (bias_tail_ready, bias_tail_wake)
   * - R3
     - The reference target could not be met through a 2/1 um sink.
     - The master diode returns through its own pin, vssm, and bench/bias_spread.sp
       reads it over 40 samples: 1.55 % sigma over mean against 2 %. The core's supply
       spread by 0.152 mA sigma, and by 0.185 mA on the final netlist's draw, against
       0.16 mA (open).
     - bias_spread bench, 40 samples at tt_27 (bias_ref_spread); core_states, 40
       samples (core_supply_spread)
   * - R4
     - A reference kept alive through power-down cannot shorten the start.
     - Not used. The start is a pulse on both lines of each loop and a preset of the
       master line, both restarted at every enable: the restarts after 5 and 20 ns of
       power-down come at most 0.51 ns after the cold start, 4.48 ns at most, at every
       corner including ss_125 and ff_125. The power-down current stays 0.477 uA at
       ff_125.
     - bias bench at every corner (bias_restart, bias_start, bias_power_down)

Review of the CI cost plan
--------------------------

The plan's review of the CI cost plan names its findings C1 to C5. C1 to C4 are taken in
the change that put the faults on one corner; C5 belongs to layout steps 2 and 5. The
figures are from signoff sim on the schematics, runs of 24 December 2026 on copies of the
working tree of that change, and from the two-core CI run named in the README's CI time
section.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Id
     - Finding
     - What was done
     - Run that covers it
   * - C1
     - The budget was below what the measured runs cost, and each fault reran its
       row's bench at every corner.
     - Every fault entry that reruns a bench fails an own row with one corner and the
       figure and limit of the row it stands for: evm_16qam_at_ss_125 (quarter_switch),
       buffer_slew_at_ss_m40 and buffer_settle_at_ss_m40 (buffer_tail_slew and
       buffer_tail_settle), control_settling_at_ss_m40 (buffer_tail_control),
       wake_up_at_ss_m40_low_supply (buffer_tail_wake), bias_restart_at_ss_125
       (bias_restart) and level_window_short_at_ss_125 (window_reset). Each corner was
       chosen from faulted runs at every corner, tabled in the faults sections of the
       modulator's, the control and the bias reference's documents. The layout faults
       rebuild only the GDS that their check reads (R5). The CI time table is built from
       runs times seconds a run of a measured two-core CI run.
     - the README's CI time section; signoff run's faults check in CI
   * - C2
     - A late envelope could pass and one that never settles could not be caught.
     - The wakeup deck runs a second .tran of 12 ns from the enabled operating point at
       the record's step; each segment's final envelope, b2 and b3 must lie within 1 %
       of its settled value, else the segment reads its whole length and says why.
       Tests: a 60 ns decay ending 5 % high, an envelope that never settles, 1.2 % and
       0.8 % from the settled envelope, and the same for b2 and b3. Each period is now
       fitted on ngspice's own time points: linearized onto the 16-point grid, which the
       time points leave after each edge of en, every restart read 1.05 to 1.93 % low
       (up to 1 - cos(pi/16) of interpolation loss) and so its whole 46 ns segment. On
       the block every segment ends within 0.88 % of the settled envelope, and the
       figures are those of 827cf0c's measure: wake_up at most 29.1 ns, core_rewake
       26.3 ns. A restart that cannot be decided would read about 46 ns and still meet
       wake_up's 50 ns (a listed miss, wakeup_segments_outlast_wake_up).
     - the wake-up measure's tests in make check; wake_up, core_rewake and the
       buffer-tail entries in signoff run
   * - C3
     - The split narrowed what both locked rows measure.
     - Not split: the wakeup bench keeps the cold start and both restarts in one .tran.
     - wake_up and control_settling at every corner
   * - C4
     - A restart from the settled operating point drops the slowest restart, and a 5 ns
       pulse no longer tests a missing reset of the reference.
     - The restarts stay after about 46 ns on. The bias bench adds en low for 1 ns, each
       restart after 46 ns on, in one .tran of 196 ns at 50 ps (9,538 points before,
       3,970 now; every time within 0.053 ns at tt_27 and ss_m40, 0.15 ns at ss_125). The latest restart is 0.36 ns after the
       cold start, at ff_125 after 1 ns low.
     - bias_restart and core_rewake at every corner
   * - C5
     - The extraction factor was to be measured on the wrong ratio and the wrong
       analysis.
     - Not taken yet: no RF cell's extraction runs in a bench. The factor is to be
       measured "rc" against the schematic on a .tran, at layout steps 2 and 5.
     - the CI time table after layout steps 2 and 5 (not built)
