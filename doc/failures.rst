Design failures
===============

Each failure met while the first circuit was built, with its cause and its fix.

Charge pump and bias
--------------------

First bias, 1.38 percent systematic UP/DN error at tt
   The NMOS sources sat at 0.12 V of drain voltage, on the steep part of their output curve, so 1 mV of
   drain difference between mirror and pump gave the error. A larger cascode-gate resistor moved the
   sources to the flat part.

NMOS side at ff_hot, 3.3 percent systematic error
   The long-channel NMOS threshold is near 0 V at ff_hot, so VBN was only 0.2 V and the mirror's input
   cascode went into triode. The NMOS source units now run at 5 uA per square (L = 6 um), which lifts VBN.

Source-follower level shift at ss_cold, 2.4 percent error
   A follower that lifted the input cascode drain shifts with threshold the wrong way, and at ss_cold the
   reference node fell below ground. The follower was dropped for a single resistor drop.

Bias input of the wrong polarity
   The first bias mirror took its reference from a PMOS diode, so the bench had to sink IREF, while the
   port is a current sunk by the mirror. The mirror now takes IREF into the NMOS diode and makes the PMOS
   gates from an NMOS output unit.

Output resistance of the kit's devices
   sg13_lv NMOS gives about 0.5 per volt of relative output conductance even at L = 3 um, so a cascode
   buys about 30 times and not 100 times. The headroom split at the NMOS side is 0.22, 0.14 and 0.03 V
   instead of the plan's 0.10, 0.10 and 0.03 V, which still fits in 0.40 V.

Dummy-node OTA
--------------

Low gain with a plain resistor between the load gates
   A single 5 kOhm resistor let the load drains swing only R x Itail / 2, for 29 dB of gain and -21 mV of
   offset, and the output could not source 100 uA. A longer resistor with a bypassed section raised the
   DC gain.

Sink mirror offset
   The short NMOS devices have gm x ro of 24 to 36, so the sink mirror's diode and output, at different
   drain voltages, were off by about 1.5 times. A cascoded output and mirror with matched drain voltages
   fixed it.

Phase margin of 42 degrees
   A 150 fF bypass put the lead-lag pair of the load resistors near the unity-gain frequency. A 2 pF
   bypass moved it well below.

Sinking margin of -1 degree at ss_cold
   A narrow sink cascode starved the mirror diode at high current. The cascodes were widened, and the
   cascode gate is set by a long diode at about 0.6 V so the output keeps headroom at 0.40 V.

PFD
---

Pass gate wired as a diode
   The always-on pass gate in the driver had its pins in the wrong order. The operating point showed it,
   and the pins were reordered.

Driver outputs swapped
   UP and UPB came out swapped, so both switches of a pair were off while held. The final-stage inputs
   were swapped back.

Overlap of 445 ps at tt
   The reset loop held nine gate delays. The reset is now one AOI per side taken straight from the switch
   gates into the output latch, with a direct pull-up on the driver input, and the pre-drivers are gone.

Keeper never cleared
   A clear pulse of three short stages (about 45 ps) did not flip the keeper latches, so a late edge was
   issued again every cycle. The clear chain now has L = 0.5 um stages.

Keeper clear lost at ff_hot
   The long-channel clear chain swallowed the 160 ps raw reset pulse at ff_hot. The clear is now derived
   from the stretched reset.

Slope of 0.59 at 10 ps from selector coupling
   The AOI22 input selector coupled its idle input into the used path through the data transistor's
   drain. A NAND-NAND selector with the select transistor above the data transistor replaced it.

Benches and measurements
------------------------

Floating substrate node in the kit's analog pad
   The pad's clamp resistors tie their bulk to the kit's global node sub!, which floated, so the operating
   point failed. The ripple and testmode benches declare the node global and tie it to ground.

Forced states of the mismatch bench swapped
   The first stimulus released HOLD_UP during the ramp meant for forced UP. The holds now follow the
   controller's modes (forced UP is HOLD_DN alone, forced DN is HOLD_UP with FB_SEL).

Frequency step of 250 ps
   The feedback period was written as T(1 - offset), which steps 250 ps a cycle. It is now T / (1 +
   offset), which gives 252.5 ps (slow) and 247.5 ps (fast).

Slip found at the wrong cycle
   Counting FB edges per window flagged the first window, which has none. The slip is now where the lag
   of the nearest FB edge changes sign by a small step.

Window outside the run
   With the first REF edge at 10 ns, the first centred window started before time zero. The first edge is
   now at 20 ns.

Dead-zone ratios set by the simulator's tolerance
   The first accuracy rerun of the deadzone bench at tt, with reltol, abstol, vntol, chgtol and the time
   step all ten times tighter, moved Q by +0.06 to +0.15 fC at 0 and +-10 ps against 0.05 fC, and
   tightening either the tolerances alone or the time step alone moved it as far. At reltol = 1e-4 the
   gear integration leaves about 0.1 fC a window, which is 10 percent of the charge at 10 ps, so
   ratio_dn read 1.134 where the tight runs read 1.036 to 1.061. The deck now runs at reltol = 1e-5
   (1.5 times the CPU time), and its own tenfold-tight rerun at tt moved Q by 0.010, 0.002 and 0.030 fC
   at 0, +10 and -10 ps, and 0.006 and 0.018 fC at +2 and -2 ps.

ASCII plot ahead of a binary plot read as one plot
   The raw-file reader looked for a Binary: section anywhere in the file before it looked for Values:, so
   an ASCII plot followed by a binary plot took the binary plot's data under its own names. The reader now
   takes the nearest data section of either kind and refuses any line between the variable list and that
   section, so such a file counts two plots and is refused.

Run saved from a late start
   A run saved from 30 ns (.tran 50p 200n 30n) has no first REF edge, and its windows were counted from
   the second one. The core run at tt (schematic) with its data before 30 ns dropped read kpd = -0.08 uA
   and Q(0) = 10.7 fC, where the whole run reads 105 uA and 0.12 fC. The first REF edge must now lie within half a period of
   the schedule's first edge (20 ns, and 45 ns in the slip bench), and a run with fewer edges than the
   schedule needs fails as one that ends early or misses edges.

Errors that did not name the fault
   A DC sweep was refused as "an DC transfer characteristic", a data section with more points than the
   header's count failed as a file with no data section, and an averaging window whose ends fell on one
   repeated time point failed as empty or outside the run. The errors now name the plot found, the
   surplus points and the window without width.

Folded-cascode OTA
------------------

The dummy-node buffer was rebuilt as a one-stage folded cascode with current recycling: a split NMOS input
pair, PMOS recycling mirrors of 1 to 5, and the output at the cascode node.

Second stable state at ss_cold
   Without a level shift on the mirror diodes, ss_cold had a second operating point with DUMMY latched
   near 1.0 V. A shift current of 1.3 uA in 160 kOhm of rppd, bypassed by cap_cmim, removed it.

Slow return within the gaps of a slip
   With 2 pF on the output the buffer settled without overshoot, to -6.8 mV at ss_cold and -10.6 mV at
   ff_hot, within the 2 ns left between the near-full-period pulses of the slip bench. The output
   capacitor was cut to 0.5 pF, which still keeps 60 degrees of margin at every corner, and the rppd
   shift, which left a slow tail of about 50 ns after each long pulse, was replaced by a PMOS diode in
   its own well whose drop follows the mirror threshold over the corners. The first cut of that diode,
   with 10 percent more tail current, drew 526.5 uW at tt against 500 uW. With the tail copy back at its
   first size the whole circuit still drew 521.3 uW at tt on the extracted core (the first CI run of the
   drawn core), because the redrawn PFD and its wider q inverter draw more than the first PFD. The tail
   copy is now 0.85 um against the bias diode's 4 um, which gives 484.9 uW, 64 degrees of margin at
   every corner and the slip bench's 12 cycles at every corner.

Recovery figure taken from the wrong pulse
   The frequency and slip figures read the recovery from the largest error of the run. With the
   folded cascode the long pulses are about equally deep, and a creep of 0.2 to 0.5 mV over the run put
   the largest one after the last gap, so the measurement stopped with no return and the cycle counts
   were lost. The figures now keep the cycle counts and print the error at the end of the run where the
   dummy node has no gap left to return in.

Offset and dead-zone rows at the corners
----------------------------------------

Each attempt is kept, so that a row can be judged out of reach only after three.

Static phase offset at ss_cold and ff_hot, dead-zone ratio above the limit at ss_cold
   The core reads +5.8 ps of offset at tt, -26.7 ps at ss_cold and +39.1 ps at ff_hot, and
   G(-10 ps) is 1.35 times the mean gain at ss_cold. The UP gain is 116 to 125 uA against a 100 uA
   pump. Two causes were found. The UP and DN switch pairs cross at opposite levels (make before break),
   so UP rises late against its own crossing and DN early, and the reset taken from UP and DN fires
   about 53 ps sooner when DN is the later edge. The overlap therefore shrinks with positive phase error,
   and the pump current, which does not settle within a short pulse, gives charge that depends on the
   edge timing. At ff_hot most of Q(0) is the kick of the 26 um PMOS switch.

   Attempt 1 took each side's reset from the later edge of each pair (UP rising, DNB falling through an
   inverter). The UP gain fell to 107 to 112 uA and the offset at ss_cold to -10.3 ps, but the DN side
   now lagged by about 48 ps, the ratio at ss_cold stayed at 1.26, the 2 ps ratio rose to 1.50 and the
   overlap at ss_cold grew to 284 ps. It was not taken into the design, and its late-edge and slip
   reruns were not finished.

   Attempts 2 to 6 changed the pump alone, with the PFD as it stands. They split Q(0) of the
   zero-phase windows into the PFD's timing (DN on 9 to 12 ps longer, -0.85 to -1.08 fC) and the
   excess charge of each pump side against its cascode current times its on-time (PMOS +0.12, +1.42 and
   -1.34 fC, NMOS +0.06, +2.59 and -2.06 fC at tt, ss_cold and ff_hot). At ss_cold DN and DNB cross at
   0.57 V while the NMOS switches conduct only above about 0.9 V, so both are off for about 100 ps at
   each edge, the NMOS cascode drops into triode and its current recovers over about 500 ps, partly into
   DUMMY. The edge kicks of the switches are large but cancel within a window.

   ======= ======================================================= ============================ ==========
   attempt change to the pump                                       offset ss_cold / ff_hot      result
   ======= ======================================================= ============================ ==========
   2       half-size compensation devices on all four outputs       -24.8 / +34.4 ps             not taken
   3       both switch pairs halved                                 -34.5 / +12.9 ps (tt -11.5)  not taken
   4       PMOS pair halved                                         -33.0 / +24.1 ps             not taken
   5       attempt 3 with 400 fF on the NMOS switch node            -94 ps at ss_cold            not taken
   6       attempt 4 with 400 fF on the NMOS switch node            -98 ps at ss_cold            not taken
   ======= ======================================================= ============================ ==========

   The next step is at the PFD: DN and DNB must cross high enough at ss_cold that one NMOS switch always
   conducts, and both reset inputs must lag their own pair's crossing equally.

Restoring sense stages and per-gate drivers
   The PFD was rebuilt as the plan's revision asks. Each pair's output-side gate (UPB, DNB) is sensed by
   its own restoring inverter, the reset gate holds both inputs in both stack positions, and each of the
   four switch gates has its own pre-inverter and two-finger driver. Figures below are from the deadzone
   bench on the schematic at reltol = 1e-4, the deck's tolerance at the time, which reads the ratios up
   to 0.1 high (see the note on the simulator's tolerance above).

   =========== ============================================================= ================================== =========
   attempt     change                                                        result                             taken
   =========== ============================================================= ================================== =========
   7           restoring stages, symmetric reset gate, per-gate drivers      tt: spo -45.7 ps, gain balance      no
               with skewed pre-inverters (1.5u against 6u)                   0.8 %, UPB falls 88 ps before UP
                                                                             rises, PMOS switch node 169 mV
   8           balanced pre-inverters and drivers, both gates of a pair      tt / ss_cold / ff_hot: spo 9.8 /   no
               switching together                                            23.5 / -7.2 ps, gain balance 4.3 /
                                                                             0.8 / 7.2 %
   9           pre-inverters skewed towards the conducting level             tt: gain balance 11.1 %, skew 33   no
                                                                             ps, the gate kicks no longer
                                                                             cancel
   10          stronger pull-up in the PMOS-pair pre-inverters, larger       tt: gain balance 5.3 %, PMOS       no
               sense stages and reset gate                                   switch node 116 mV
   11          larger q inverter and pass gate on the UP side                tt: spo 54.6 ps, skew 79.6 ps      no
   12          both chains given the same q inverter, pass gate and          spo -0.6 / 6.1 / -20.5 ps, ratios  yes
               pre-inverters, drivers 16u/20u (UP) and 9u/18u (DN)           within 1.06 to 1.22, gain balance
                                                                             within 2.3 %
   13          weaker pull-down in the NMOS-pair drivers                     ff_hot spo -25.7 ps                no
   14          stronger pull-up in the NMOS-pair drivers                     ff_hot spo -22.4 ps                no
   15          PMOS-pair pre-inverters 3u/6u                                 ff_hot spo -25.2 ps                no
   16          attempt 12 with the PMOS switch pair narrowed from 26 to 18   spo 0.8 / 6.7 / -16.6 ps, ratios   yes
               um, which cuts the edge charge at the UP edges                1.07 to 1.20, gain balance within
                                                                             2.4 %
   17          NMOS-pair drivers at 8u/16u, which also lets the              spo 2.3 / 10.2 / -17.1 ps, ratios  yes
               operating point at ss_cold converge in the loop bench         0.99 to 1.13, gain balance within
                                                                             2.3 %
   =========== ============================================================= ================================== =========

   Attempts 16 and 17 meet offset, deadzone_up, deadzone_dn and gain_balance at tt, ss_cold and ff_hot
   on the schematic, and at reltol = 1e-5 attempt 16 reads ratios of 1.04 to 1.08 and offsets of -16.5
   to 7.3 ps. Larger sense stages and reset gates gained less than 10 ps of overlap and broke the
   operating point at ss_cold, so 350 ps at ss_cold needs a reset loop with fewer stages. The remaining offset at ff_hot is a tail of UP current after the UPB fall. The PMOS gates
   cross near mid-supply, so the PMOS switch node rises about 47 mV and then drains into CPOUT, while
   the matching excursion at the pulse end drains into DUMMY. Changes on the NMOS side (attempts 13 and
   14) moved Q(0) at ff_hot the wrong way, because the NMOS injection changed by more than the on-time.
   The plan's budgets at the switches are still missed (switch-node excursion 62 to 88 mV on the PMOS
   side against 50 mV, gate edges 42 to 65 ps against 30 ps, overlap 431 ps at ss_cold against 350 ps).

Offset of the drawn core at ss_cold
   On the extracted core the offset read 13.7 ps at tt and 20.7 ps at ss_cold (schematic 0.6 and 7.3
   ps). The flip-flop's q carries about 18 fF of drawn wiring against 11 fF on its pass-gate copy, so
   each pair's q-driven gate turned on 15 to 30 ps after its partner and the pair split its current at
   the edge. Attempt 18 widened the q inverter from 3u/5u to 4u/6.5u, which moved ss_cold to -14.5 ps and
   the skew to +23.3 ps. Attempt 19 took half the step (3.5u/5.8u) and reads 4.3, 0.9 and -8.3 ps at tt,
   ss_cold and ff_hot on the extracted core, with ratios of 0.94 to 1.03 and the gain balance within
   2.1 percent. The offset at ss_cold moves about 1 ps per percent of the q inverter's width. The
   overlap at ss_cold stays at about 590 ps, because the q inverter does not sit in the reset loop.


Model, test controller and flow
-------------------------------

Controller busy before the holds were released
   The controller's bench found busy low half a period before both holds were released at the end of a
   test, so a tester that started the next test on busy could do so with the holds still asserted.
   busy is now high from start until the holds are released, and during reset.

Unknown outputs that Icarus 13 reported for known bits
   $isunknown of a concatenation of known bits returned true, so the first reset test counted every
   sample as unknown. The test now uses a reduction XOR compared with x. The kit's cell models also
   stop Icarus with their ifnone paths, so the gate-level reset test simulates a copy of them without
   those lines and with -gspecify, which keeps the delayed signals of the timing checks connected.

Testmode bench at 262 s with the controller in it
   ngspice lowers trtol to 1 for a deck with XSPICE devices, so the whole analog part ran at many more
   time points. The deck sets xtrtol to 7 again, and the controller in that bench counts 8 cycles, which
   brings the bench to about 150 s at tt. Forced currents settle within 0.2 percent after the second
   cycle, so the last four cycles of eight are averaged.

A missing controller file hung ngspice
   With no compiled controller d_cosim waited for Icarus for ever. The deck now checks the file before
   the run and quits with an error.

Planted OTA fault that gave no figure
   The first planted fault for the model bench (the mirror-branch input device at the size of the fold
   device) moved Q(0) from -0.55 to +3.08 fC at tt, but the startup measurement then stopped with an
   error instead of a failing figure, which the faults check does not count as a catch. The planted fault
   is now the OTA's subcircuit line with its inputs exchanged, which the function row fails with kpd of
   130 to 195 uA. No slip of a schematic block was found that moves the model row itself past 10 percent,
   because the model takes Q(0) and the gains from the same faulty circuit.

Stock flow settings
   The platform's Liberty files are an older revision than the kit's, so the flow is given the kit's
   files and repairs against what the timing script reads. The platform places fill after detailed
   routing, where its DRC report never sees it, so fill is placed just before detailed routing. The
   platform's routing tracks swap the x and y pitches, so the tracks follow the technology LEF (0.48 um
   in x, 0.42 um in y on Metal1 to Metal5).

Class-AB OTA
------------

The recycling OTA drove about 105 uA by its ratios and drew 209 uA. It was rebuilt with local
common-mode feedback on its recycling loads, which gives class-AB drive from the same folded cascode.

Dummy node lagging CPOUT in the forced tests
   With its output capacitors to VSS the new buffer held the frequency bench within 38 mV, but DUMMY
   minus CPOUT still peaked at 141 mV (ss_cold) and 123 mV (ff_hot) in the testmode bench. The peaks
   came at the start of each forced state into the pad and at the fall of TEST, where CPOUT steps by
   60 to 100 mV through the pad's T-switch within a nanosecond while the pump's current on DUMMY steps by
   100 uA. Adding 3 pF from CPOUT to DUMMY with the compensation still to VSS gave 80 and 59 mV. With the
   compensation network returned to CPOUT (INP) instead of VSS the peaks fell to 50 and 46 mV, and with
   2 pF more directly from CPOUT to DUMMY to 47 and 41 mV. INP is held by the loop, so the phase margin
   stays at 64 to 67 degrees.

Buffer margin in test mode
   Read with CPOUT on its real network and every loop broken at the buffer's output drains, the margin was
   63 to 70 degrees in normal operation but 39 to 51 degrees in test mode (ss_cold, sourcing, was the
   worst), and a 5 uA step into CPOUT overshot by 24 to 38 percent. The output capacitors return to CPOUT,
   and in test mode CPOUT sees the T-switch and the pad resistor, 0.74 to 0.95 kOhm and nearly resistive,
   which puts a pole near the buffer's crossing. The tester's cable changed the margin by 1 degree or
   less. Four gate widths of the T-switch gave 53.6 to 59.0 degrees, since the pad resistor stays in
   series, 5 and 8 pF on the T-switch's middle node gave 58.8 and 59.7 degrees at ss_cold and moved the
   normal-mode loop up to 93 degrees through the shunt switch, and a 2 kOhm and 5 pF snubber on the
   buffer's output gave 57.3 degrees at ss_cold and weakened the tracking of CPOUT's kicks. Changes to Rz,
   the output capacitors and the tail, tried at tt, did not help. The fix is a 5 pF MIM capacitor from
   CPOUT to a plate that TEST switches to VSS, which gives 63.4 to 68.1 degrees in test mode, leaves
   normal operation unchanged, and cuts the step's overshoot to 0.2 percent.

Loop bench started from an empty filter at ss_cold
   With the new OTA no operating-point method converged for the whole circuit at ss_cold, and ngspice's
   transient fallback dropped the initial conditions of the filter, so VCTRL started at 22 mV and the
   pump charged it by about 4 uA for the whole run (kpd -34 uA in the first CI run of the new OTA). A
   1 TOhm shunt on every node lets dynamic gmin stepping converge at every corner, at 1.32 V too, and
   kpd reads 100.8 to 104.2 uA.

Planted filter fault no longer caught by the ripple row
   With the OTA's capacitors returned to CPOUT each pump pulse reaches VCTRL spread over a few
   nanoseconds, so the ripple fell from 0.23 to 0.38 mV to 0.12 to 0.17 mV. The planted fault (ripple
   shunt tied to the zero node) then gave 1.25 to 1.71 mV, inside the specification's 3 mV, and the CI
   run of commit e9c1d34 printed SIGNOFF FAIL on its faults check. The fault is now aimed at the project
   row ripple_kick, the plan's budget of 1 mV for the switch kicks on the 10 pF shunt.

Slip bench at ss, 1.32 V and -40 C
   make crossings on the extracted core (commit 1eada4d) met every row at its four crossings except
   slip_release at ss with 1.32 V and -40 C, where no operating-point method converged and both runs
   stopped with "timestep too small" before the first time point. The deadzone and loop benches
   converged there, the loop bench through its 1 TOhm shunt. The slip and frequency benches, which
   hold the same circuit, now carry the same shunt, which lets gmin stepping converge. The slip bench
   then met 12 of 12 cycles there with either feedback offset and the frequency bench 120 of 120, and
   at tt the shunt moved the slip bench's reset release by 0.3 ps. The case is kept as the project row
   slip_ss_high_supply.
