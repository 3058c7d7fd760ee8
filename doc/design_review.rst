Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each fault
below was shown with a failing case. The table keeps the fix and the test or run that now covers it.
Rows R13 and R14 come from a second reading of the plan.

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
     - testmode bench prints the charge and VCTRL step on leaving, controller bench (not built yet)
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
     - make target outside CI (not built yet)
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
     - not built yet, listed in signoff/pending
