Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each fault
below was shown with a failing case. The table keeps the fix and the test or run that now covers it.
Rows R13 and R14 come from a second reading of the plan. Rows R15 to R21 come from the first circuit,
rerun at ss_cold and ff_hot with probes on the pump's inner nodes, and from raw files that ngspice wrote
from decks of ideal sources for the measurement package. Rows A1 to A10 come from a review of the plan as
it was revised after those runs. Rows C1 to C9 come from a rerun of the drawn core from a clean clone, a
reading of its netlists and benches, and raw files that ngspice wrote for the measurement package.
Rows D1 and D2 come from a further clean-clone rerun with the class-AB OTA and the mux in the benches,
with probe decks run beside it. Row E1 comes from runs that started the PFD from its operating point.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Feedback 1 percent slow at ss_cold. The phase walks 30 ns in 120 cycles, so every run slips once,
       and a REF edge that lands after the FB edge but before the UP flip-flop is free again is lost,
       giving cycles of the wrong sign.
     - serious
     - A keeper latch per side holds such an edge and sets its flip-flop once the reset releases. The
       frequency bench starts 152.5 ps (slow) or 150 ps (fast) from zero phase, so an edge lands 100 ps
       after the opposite one at the slip, and prints the start phase and the charge after the slip.
     - frequency row at every corner, both signs
   * - R2
     - While UP is on alone the DN source draws 100 uA from DUMMY. A class-A OTA of 40 uA lets DUMMY fall
       to VSS within a few cycles, and the next short pulse recharges the switch node with tens of fC
       of the wrong sign.
     - serious
     - Class-AB output branch in the OTA, 120 uA each way with 80 uA quiescent, so DUMMY stays within
       20 mV of CPOUT through a 25 ns one-sided pulse.
     - frequency and testmode benches (peak of DUMMY minus CPOUT), ota_loop in both output states
   * - R3
     - At each switching edge the switch-pair nodes move by DUMMY minus CPOUT. A 20 mV OTA error gives
       14 to 30 ps of static phase offset on its own.
     - serious
     - DUMMY minus CPOUT held to 3 mV between pulses by 1 percent systematic current error, 50 dB of
       OTA gain and 400 uS of input gm. The offset budget carries the term.
     - offset row, deadzone bench prints the mean DUMMY minus CPOUT between pulses
   * - R4
     - A controller idle state that held both flip-flops would read kpd = 0 in normal mode, and leaving
       forced UP by dropping TEST and HOLD_DN together pumps 2.5 pC into VCTRL.
     - serious
     - Idle has all four test lines low. Tests are entered and left with both holds asserted around the
       change of TEST, and the 64 cycles count from the first pumping edge.
     - testmode bench prints the charge and VCTRL step on leaving, logic bench (idle levels, holds around
       every change of TEST and FB_SEL, 64 periods or pulses per test)
   * - R5
     - CI time. The first split gave 119 CPU minutes before the planted faults, and a fault on a sample
       row adds 10 to 20 minutes of wall time.
     - serious
     - Faults aim at rows that run once a corner. Two windows a phase in the deadzone bench, a forced-state
       ramp in the mismatch bench, and each bench timed at tt.
     - bench CPU times recorded in the README, CI wall time
   * - R6
     - A plain off transmission gate to the pad leaks about 0.4 uA from CPOUT at ff_hot with the pad at
       VSS, a droop of 1 mV a cycle on 10 pF.
     - serious
     - The pad path is a T-switch at L = 0.3 um whose middle node is tied to DUMMY when off, so the inner
       gate sees only the DUMMY error. Off leakage into CPOUT must stay under 1 nA.
     - ripple bench with the pad at VSS, testmode bench
   * - R7
     - Thresholds read at one length do not hold at others.
     - minor
     - Thresholds restated at L = 0.13 um and 1 um, and each block checked at its own lengths.
     - none needed
   * - R8
     - Measuring Q(0) twice in one run repeats the same time steps and shows repeatability only.
     - minor
     - The 0 and +-10 ps points are rerun with tolerances ten times tighter, and Q must move by less than
       0.05 fC (0.01 fC at 2 ps).
     - make accuracy, outside CI, with its result in the README
   * - R9
     - 2 percent systematic and 1.2 percent random current error give 5.4 percent, and 7 percent of
       40-sample seeds exceed 6 percent.
     - minor
     - 1 percent systematic and 1.0 percent random.
     - mismatch row
   * - R10
     - Windows from one REF edge to the next catch the start of the next phase's DN pulse.
     - minor
     - Windows centred on the REF edge, and the phase changed only at a window boundary.
     - deadzone bench, measurement tests
   * - R11
     - A pad driven above about 1.6 V in normal mode turns on the off gate's PMOS.
     - minor
     - The datasheet keeps PAD between VSS and VDD.
     - datasheet (not written yet)
   * - R12
     - The frequency step is 252.5 ps with the feedback slow and 247.5 ps with it fast.
     - minor
     - Both steps used.
     - frequency bench
   * - R13
     - Feedback 1 percent slow from a REF lead of 55 ps puts a REF edge 450 ps after an FB edge after 97
       cycles. If the reset has released at 440 ps and the keeper has already closed while the
       flip-flop is still in its recovery time, the edge is lost and that cycle pumps about -20 fC.
       The frequency bench's two start phases never put an edge there.
     - serious
     - The keeper stays enabled until the flip-flop's recovery time after release has passed, and a
       double capture is harmless. Frequency runs are added whose start phase puts the slip edge at the
       reset release measured at each corner.
     - slip bench at every corner, both signs, and the PFD late-edge sweep
   * - R14
     - The PFD and the pump are drawn apart, and the switch-gate wires between them exist only as typed
       capacitors. Unequal routing, coupling or a swapped connection in the assembled core changes no
       row, although these wires set the UP/DN skew and load the reset nodes.
     - serious
     - enndz_core is to be drawn as one cell holding both blocks and their wiring, checked in DRC and LVS
       in a configuration of kind analog, and the extracted-core rows run on its extracted netlist.
     - DRC, LVS and extraction of enndz_core in its own configuration, every core row on the extracted
       netlist
   * - R15
     - Zero-phase window at ss_cold. The PMOS pair's source moves from 0.62 to 0.72 V and the NMOS pair's
       from 0.31 to 0.45 V at each edge, and DN and DNB cross at 0.43 to 0.56 V, where neither NMOS switch
       conducts.
     - serious
     - Switch-gate edges of 30 ps at the switch or a crossing near the conducting level, with 50 mV of
       excursion allowed.
     - deadzone bench prints both excursions and the gate edge at every corner
   * - R16
     - At ss_cold a lone UP edge kicks -124 then +111 uA into CPOUT and the UP current overshoots to 182 uA
       for about 250 ps, while a lone DN edge sinks up to 305 uA. The UP gain reads 116 to 125 uA and the
       DN gain 103 to 104 uA at every corner, against forced-state currents of 101 and 102 uA.
     - serious
     - The pump current must be within 5 percent of DC 100 ps after its edge, and the two gains within 5
       percent of each other.
     - gain_balance row, deadzone bench prints both gains and the settling of each side
   * - R17
     - When DN is the later edge, the delay from it to the end of the pulses falls from 383 to 307 ps at
       ss_cold as the separation grows from 2 to 200 ps, so the pulse ends move 10 ps against each other.
     - minor
     - A restoring stage senses each switch gate, the reset logic is symmetric in its inputs, and the pulse
       ends must move together within 5 ps.
     - deadzone bench prints the end shift
   * - R18
     - At zero phase the UP gate crosses mid-supply 27 to 31 ps before the DN gate at ss_cold, and DN is on
       10 to 20 ps longer than UP at ff_hot.
     - minor
     - UP against DN path skew within 5 ps, measured on the extracted core.
     - deadzone bench prints the skew and the on-time difference
   * - R19
     - The OTA was a resistively loaded pair driving a class-AB output stage, not a one-stage folded
       cascode.
     - serious
     - One-stage folded cascode with current recycling or class-AB drive.
     - ota_stability, frequency, slip_release, testmode and startup rows
   * - R20
     - Four measurement faults gave a figure and no error. Q(0) came from the second settling window, a 20
       ps REF glitch was taken as an edge (and a 20 mV REF gave perfect figures), testmode figures read
       past the end of a short run, and a two-plot raw file was read as its first plot.
     - serious
     - Q(0) from the zero-phase window after the settling windows, REF edges checked against the period and a logic
       swing, windows bounds-checked, and one transient plot or an error.
     - test_deadzone_offset_comes_from_the_zero_phase_window, test_ref_glitch_fails,
       test_ref_without_logic_swing_fails, test_testmode_short_run_fails, test_two_plots_fail, each failing
       before its fix
   * - R21
     - A UTF-8 deck title was refused as a header that is not text, an ASCII file cut inside its last value
       was read as complete, and an operating-point plot ahead of the transient gave an unclear error.
     - minor
     - The title is decoded leniently, the last value's width is checked, and the error names the plot
       kind.
     - test_utf8_title_is_read, test_ascii_file_cut_inside_its_last_value_fails,
       test_operating_point_ahead_of_the_transient_is_named
   * - A1
     - With the bias inside the drawn core, a planted bias fault patches a schematic that no simulation of
       kind models uses, and ota_loop loses the cells it took from the configuration.
     - serious
     - Circuit faults go in blocks that stay schematic. The ota_loop bench includes the pump and bias
       schematics itself.
     - faults check of signoff/enndz.toml
   * - A2
     - Overlapping rail-to-rail drive with 25 to 100 ps edges moves the PMOS switch node 87 to 99 mV at
       ss_cold. A reduced swing meets 50 mV but the gate then reads as always on to a kit inverter.
     - serious
     - Gate edges budgeted at 30 ps, reset sensed from a full-swing copy, an NMOS off level raised rather
       than its on level lowered.
     - deadzone bench prints
   * - A3
     - A model whose slope is the forced UP current gives 4.3 fC at +50 ps and tt, 22 percent below the
       transistors.
     - serious
     - The model takes the gain of each sign, Q(0), the forced-state currents and the overlap from block
       runs.
     - model row at every corner
   * - A4
     - A transistor-level test controller in the testmode bench costs about 27 CPU minutes a CI run, and no
       controller mode pumps into the loop with TEST low.
     - serious
     - The controller runs in the testmode bench through d_cosim with Icarus, and the mode word gets a
       route bit. Bench times are measured again on the extracted core.
     - logic bench (every function with both routes), testmode bench with the controller through d_cosim,
       CI wall time in the README
   * - A5
     - A symmetric NAND still slows about 10 ps at ss_cold when both inputs arrive together, so a 5 ps
       budget on the reset delay alone cannot be met.
     - minor
     - The budget is set on the pulse ends moving together.
     - deadzone bench prints the end shift
   * - A6
     - A restoring stage per gate adds about 42 ps to the reset loop at ss_cold.
     - minor
     - Overlap allowed up to 350 ps at ss_cold.
     - deadzone bench prints the overlap
   * - A7
     - A class-A folded cascode carrying 100 uA each way needs at least 330 uA, and recovery to 3 mV in 5
       ns on 2.1 pF needs about 1 mS.
     - minor
     - Current recycling or class-AB drive at 160 uA quiescent and about 1 mS.
     - power and ota_stability rows, ota_loop bench
   * - A8
     - The UP and DN drivers differ by design, so mirror-image halves cannot hold the skew.
     - minor
     - Selectors, flip-flops, keepers and reset mirrored, drivers drawn per side, skew measured on the
       extracted core.
     - deadzone bench on the extracted core
   * - A9
     - The core's configuration of kind analog had no locked limits.
     - minor
     - A locked limits file for the core with its row and corners.
     - lock check
   * - A10
     - Lowering the NMOS on level to 1.04 V at CPOUT 0.40 V and ss_cold lowers the switch node 13 mV, more
       than the 10 mV of margin.
     - minor
     - The off level is raised instead.
     - deadzone and mismatch benches
   * - C1
     - The loop bench read kpd 95.9 uA at tt where the deadzone bench read gains of 103 to 104 uA and the
       core bench 108 uA on the same extracted core. The loop bench counted charge through VSSF only, so
       the charge on the VCO load and the wiring, which the filter returns over about 75 ns, was lost from
       two-window phases.
     - serious
     - The loop bench meters the charge into VCTRL with the VCO load on the metered side and reads the
       fourth window of each phase. The core bench runs at the deadzone bench's tolerance, and the
       deadzone bench prints kpd by the same definition.
     - loop, core and deadzone benches; the three gains side by side in the README
   * - C2
     - The OTA drove about 105 uA by its ratios against a pump current of 104 to 111 uA, so DUMMY minus
       CPOUT peaked at 117 to 176 mV in the testmode bench and 71 to 85 mV in the frequency bench, and
       its quiescent current was 209 uA.
     - serious
     - One-stage folded cascode with class-AB drive from local common-mode feedback on its recycling
       loads, drive in proportion to its bias, quiescent current at most 120 uA, and its output
       capacitors returned to CPOUT so that a step of CPOUT in a forced test carries DUMMY with it.
     - rows dummy_tracking_testmode and dummy_tracking_frequency, ota_loop's drive figures, power row
   * - C3
     - Only the 40 mismatch samples at tt moved the output to 0.40 and 0.68 V, where the NMOS stack has
       about 10 mV of margin at ss_cold and the OTA's output cascode 30 to 160 mV.
     - serious
     - Mismatch with nominal devices at every corner at 1.08 V, and the OTA loop at both ends of the
       output range.
     - rows mismatch_corners and ota_range
   * - C4
     - Both forced states ramped the output upward, so UP minus DN carried twice the current of the output
       capacitance.
     - minor
     - Forced UP on a rising ramp and forced DN on a falling one.
     - mismatch bench, test_mismatch_ramps_cancel_the_output_capacitance
   * - C5
     - The benches held CPOUT at the core's pin, so the loop gate and its charge were absent from the
       dead-zone, offset, slip and mismatch figures.
     - minor
     - VCTRL is held behind the mux, the pump's real next stage, in the deadzone, frequency, slip,
       mismatch, core and model benches.
     - those benches
   * - C6
     - In the drawn NMOS row the unit that feeds the PMOS reference sat one pitch off the row's centroid.
     - minor
     - The NMOS reference diode, the unit that feeds the PMOS reference and the OTA's bias sink are split
       into halves placed symmetrically about the axis.
     - layout, DRC and LVS of the core, mismatch row
   * - C7
     - A raw file with an ASCII plot followed by a binary plot was read as one plot, and a run saved from
       30 ns counted its windows from its second REF edge, so the core bench read kpd 0 and Q(0) 11.5 fC
       where the answer is 95 uA and 1.5 fC. A DC sweep was refused as "an DC transfer characteristic",
       and more data points than the header's count or an averaging window of repeated time points failed
       with no reason.
     - serious
     - The reader takes the nearest data section of either kind and refuses lines between the variable
       list and that section. The first REF edge is checked against the schedule's, and every error
       names the fault.
     - test_ascii_and_binary_plots_in_one_file_are_two_plots,
       test_plot_without_a_data_section_is_not_merged_with_the_next,
       test_core_run_saved_from_a_late_start_fails, test_dc_sweep_is_refused_by_its_plot_name,
       test_more_points_than_the_header_count_fails, test_window_on_repeated_time_points_has_no_width,
       each failing before its fix
   * - C8
     - A clean-clone CI run took 482 CPU minutes on a slower machine, which two cores could not finish in
       CI's 120 minutes.
     - serious
     - CI's CPU time is counted in units of one deadzone run at tt on the same machine and kept within
       10 percent, with new rows paid for by savings.
     - CPU time of each bench from its ngspice process, recorded with each CI run
   * - C9
     - The crossings were run on the schematic with an earlier OTA and PFD, and without the mismatch bench.
     - minor
     - Rerun on the extracted core with the present blocks and the mismatch bench, which make crossings
       now includes.
     - make crossings at commit 1eada4d, recorded in the README; the slip bench's failed operating point
       at ss, 1.32 V and -40 C was mended and is kept as the row slip_ss_high_supply
   * - D1
     - CI took 24,625 s of CPU and 66 minutes on eight cores, so a four-core machine of the slower kind
       would need about 105 of CI's 120 minutes. Each deck's step limit was its print step, which set about
       a third of the deadzone deck's time points, and the deadzone deck moved Q by up to 0.12 fC at
       ss_cold against a deck ten times tighter.
     - serious
     - Every transient deck runs at the settings that keep its own figures within their accuracy of a
       rerun ten times tighter, at tt and ss_cold, and the phase benches end 1 ns after their last
       window. CI's CPU is compared with that of commit 1eada4d in runs made side by side.
     - Simulator settings and CPU tables in the README, make accuracy (every window within 0.05 fC and
       the 2 ps windows within 0.01 fC at tt, ss_cold and ff_hot)
   * - D2
     - ota_loop held CPOUT with an ideal source, so the loop through the buffer's output capacitors and
       INP was never closed. Read with CPOUT on its real network the margin in test mode was 39 to 51
       degrees.
     - serious
     - ota_loop breaks every loop at the buffer's output drains, with CPOUT on the mux, filter and pad in
       both modes, and a 5 pF capacitor switched onto CPOUT in test mode restores the margin.
     - ota_stability and ota_range rows, both modes, idle, sourcing and sinking at 0.40, 0.55 and 0.68 V
   * - E1
     - Started without both holds, the PFD can keep a flip-flop and keeper set, pumping nearly a period
       a cycle, or both keepers set with UP and DN on.
     - serious
     - Both holds asserted after power-up (datasheet, Pins).
     - startup bench, holds asserted through the ramp
