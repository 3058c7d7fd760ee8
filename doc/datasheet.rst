ENNDZ phase-frequency detector and charge pump
===============================================

ENNDZ is the phase-frequency detector (PFD) and charge pump of a 2.4 GHz integer-N synthesizer with a
40 MHz reference and a divide-by-60 feedback, on IHP SG13G2 with sg13_lv MOS at 1.2 V. It converts the
time between the reference (REF) and the divided VCO clock (FB) into charge on the loop filter, and it
has no dead zone. The charge per reference cycle stays proportional to the phase error down to 10 ps at
every corner, on the extracted layout and under mismatch.

The pump sources of 100 uA never turn off. A pulse only steers them between the output CPOUT and a dummy
node, which an OTA holds at the CPOUT voltage, so the drain of each source sits at the same voltage in
both switch states and no charge is shared at a transition. The PFD takes its reset from the switch
gates after the drivers, so a reset cannot end before both switch pairs are fully on. Each switch gate
is sensed by its own restoring stage ahead of a reset gate that is symmetric in its inputs, so the end
of the pulses does not move with the separation of the edges. A keeper latch per side holds an edge
that arrives while its flip-flop is still set or in reset, so a cycle slip never gives a cycle of the
wrong sign. The held edge is pumped in the next cycle, so after a slip the charge follows the phase error
plus that period until FB has made it up.

Block diagram
-------------

::

               +-----------------------------------------------+
    REF ------>| enndz_pfd  UP/UPB  +-----------+ CPOUT  +----------+
    FB  ------>| selectors ------->| enndz_cp  |------->| enndz_mux|---> VCTRL --+-- enndz_filter --> VSSF
    HOLD_UP -->| flip-flops DN/DNB | steering  |        | loop gate|              |  8 k + 100 p, 10 p
    HOLD_DN -->| keepers   ------->| pump      |        | T-switch |---> PAD
    FB_SEL --->| drivers   |        +-----------+        +----------+
               +-----------+          | DUMMY ^ CPOUT        ^ TEST
                                      v       |
                                 +---------------+     +------------+
                                 | enndz_ota     |<----| enndz_bias |<--- IREF (10 uA)
                                 | DUMMY = CPOUT |     | VBP VBPC   |
                                 +---------------+     | VBN VBNC   |
                                                       +------------+

enndz_pfd, enndz_cp and enndz_bias form the drawn cell enndz_core. The OTA (enndz_ota), the loop
filter (enndz_filter) and the test mux (enndz_mux) are schematic blocks.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground
   * - VSSF
     - supply
     - loop filter return, joined to VSS outside the IP
   * - REF
     - input
     - 40 MHz reference clock, CMOS levels
   * - FB
     - input
     - divided VCO clock, CMOS levels
   * - IREF
     - input
     - 10 uA reference current, sunk by the bias mirror
   * - VCTRL
     - output
     - loop filter node, to the VCO tuning input
   * - PAD
     - analog
     - to the padres side of the kit's sg13g2_IOPadAnalog
   * - TEST
     - input
     - routes CPOUT to PAD and opens the filter path
   * - HOLD_UP, HOLD_DN
     - input
     - hold the UP or DN flip-flop and its keeper cleared
   * - FB_SEL
     - input
     - clocks the DN flip-flop from REF instead of FB

The four test inputs are low in normal operation and are driven by the test controller described below.
After power-up both holds must be asserted, with the controller's rst_n held low, until VDD is within its
range and REF runs. Without this the PFD can start with a flip-flop and its keeper set, where it pumps
nearly a whole period every cycle until FB has gained or lost a period, or with both keepers set, where
UP and DN stay on together and the charge no longer follows the phase until both holds are asserted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - quantity
     - min
     - typ
     - max
   * - supply VDD (V)
     - 1.08
     - 1.2
     - 1.32
   * - temperature (C)
     - -40
     - 27
     - 85
   * - reference frequency (MHz)
     - 
     - 40
     - 
   * - IREF (uA)
     - 
     - 10
     - 
   * - CPOUT and VCTRL (V)
     - 0.40
     - 0.55
     - 0.68
   * - PAD (V)
     - VSS
     - 
     - VDD

PAD must be kept between VSS and VDD at all times. A pad driven above about 1.6 V in normal mode turns
on the PMOS of the open pad switch and stresses its 1.2 V gate oxide. REF and FB were simulated through
the kit's sg13g2_buf_4 from sources with 50 ps edges, and the test inputs through sg13g2_buf_1.

Electrical characteristics
--------------------------

Every row below is a row of the specification or a project row, judged by `signoff run` in CI at the
corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, slow passives) and ff_hot (1.32 V, 85 C, fast
passives). The source column says where a figure comes from. "Extracted" means that enndz_core was
simulated from Magic's capacitance-only extraction of its layout, with the OTA, filter, mux and kit
cells from their schematics. The runs are named below the table.

.. list-table::
   :header-rows: 1
   :widths: 18 32 12 9 9 9 11

   * - row
     - condition
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - function_tt, kpd
     - charge per cycle over phase at +-100 ps, whole circuit into its filter
     - 90 to 110 uA
     - 100.5
     -
     -
     - extracted
   * - function, kpd
     - as function_tt
     - 80 to 120 uA
     - 100.5
     - 101.3
     - 102.3
     - extracted
   * - function_ss_high_supply (project row)
     - kpd at ss, -40 C and 1.32 V
     - 80 to 120 uA
     -
     - 100.1
     -
     - extracted
   * - deadzone_up
     - G(+10 ps) over the mean G from +50 to +200 ps, VCTRL held at 0.55 V
     - 0.75 to 1.25
     - 0.963
     - 1.003
     - 0.945
     - extracted
   * - deadzone_dn
     - G(-10 ps) over the mean G from -50 to -200 ps
     - 0.75 to 1.25
     - 0.951
     - 0.961
     - 0.960
     - extracted
   * - deadzone_up_mismatch
     - deadzone_up in each of 40 fixed-seed mismatch samples
     - 0.75 to 1.25
     - 0.941 to 0.990
     -
     -
     - extracted
   * - deadzone_dn_mismatch
     - deadzone_dn in each of the same samples
     - 0.75 to 1.25
     - 0.928 to 0.988
     -
     -
     - extracted
   * - offset
     - static phase offset, nominal devices, VCTRL at 0.55 V
     - -20 to 20 ps
     - 5.0
     - -0.6
     - -8.2
     - extracted
   * - gain_balance (project row)
     - UP gain minus DN gain over their mean, 50 to 200 ps
     - -5 to 5 %
     - 1.07
     - 1.13
     - 2.39
     - extracted
   * - mismatch
     - worst abs(Iup - Idn) over their mean, VCTRL 0.40 to 0.68 V, VDD 1.08 V, mean + 3 sigma of 40 samples
     - at most 6 %
     - 3.32
     -
     -
     - extracted
   * - mismatch_corners (project row)
     - the same with nominal devices
     - at most 2 %
     - 1.26
     - 1.65
     - 1.57
     - extracted
   * - ripple
     - in-cycle peak-to-peak on VCTRL, inputs in phase
     - at most 3 mV
     - 0.14
     - 0.12
     - 0.17
     - extracted
   * - ripple_kick (project row)
     - as ripple, held to the plan's budget for the switch kicks on the 10 pF shunt
     - at most 1 mV
     - 0.14
     - 0.12
     - 0.17
     - extracted
   * - frequency
     - cycles of 120 with the right net sign, FB 1 % slow and fast
     - 120
     - 120, 120
     - 120, 120
     - 120, 120
     - extracted
   * - slip_release (project row)
     - cycles of 12 with the right sign, slip edge at the reset release
     - 12
     - 12, 12
     - 12, 12
     - 12, 12
     - extracted
   * - slip_ss_high_supply (project row)
     - as slip_release at ss, -40 C and 1.32 V, FB 1 % fast
     - 12
     -
     - 12
     -
     - extracted
   * - dummy_tracking_frequency (project row)
     - peak of DUMMY minus CPOUT over the frequency bench's 120 cycles, FB 1 % slow and fast
     - at most 50 mV
     - 35.5, 35.3
     - 37.1, 37.4
     - 37.3, 35.6
     - extracted
   * - testmode
     - pad current at 0.55 V against the in-loop current, forced UP and DN, test inputs from the controller
     - -3 to 3 %
     - -0.27
     - -0.12
     - -0.29
     - extracted core, mux schematic
   * - dummy_tracking_testmode (project row)
     - peak of DUMMY minus CPOUT through the controller's tests, their entry and exit
     - at most 50 mV
     - 37.2
     - 38.4
     - 38.1
     - extracted core, mux schematic
   * - power
     - supply power, inputs in phase, 40 MHz, IREF included
     - at most 500 uW
     - 347.0
     -
     -
     - extracted
   * - ota_stability
     - phase margin of the dummy-node buffer loop, idle, sourcing and sinking, CPOUT at 0.55 V on its network in normal operation and test mode
     - at least 60 deg
     - 66.4
     - 63.4
     - 64.5
     - schematic
   * - ota_range (project row)
     - phase margin as ota_stability, CPOUT at 0.40 and 0.68 V
     - at least 60 deg
     - 66.3
     - 65.2
     - 63.7
     - schematic
   * - startup
     - supply ramp to pump current within 2 % and DUMMY within 10 mV
     - at most 2 us
     - 0.25
     - 0.07
     - 0.31
     - extracted
   * - model
     - model against transistors, charge per cycle at +50 ps
     - -10 to 10 %
     - -2.96
     - -1.42
     - -2.68
     - model and extracted
   * - logic_bench
     - failed checks of the controller bench around the model
     - 0
     - 0 of 119
     -
     -
     - RTL and model
   * - logic_reset
     - unknown controller outputs after reset, RTL and kit-mapped netlist
     - 0
     - 0 of 376 samples
     -
     -
     - RTL and netlist
   * - route
     - detailed-route and antenna violations of the controller
     - 0
     - 0
     -
     -
     - routed controller
   * - slack
     - worst setup and hold slack at the slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.097
     -
     -
     - routed controller
   * - core_function (enndz_core configuration)
     - kpd of the core alone, VCTRL held behind the mux
     - 80 to 120 uA
     - 101.6
     - 100.6
     - 105.1
     - extracted
   * - deadzone_2ps_up (stretch)
     - G(+2 ps) over the mean G from +50 to +200 ps
     - 0.75 to 1.25
     - 0.951
     - 0.996
     - 0.938
     - extracted
   * - deadzone_2ps_dn (stretch)
     - G(-2 ps) over the mean G from -50 to -200 ps
     - 0.75 to 1.25
     - 0.959
     - 0.963
     - 0.955
     - extracted
   * - deadzone_1v0_up (stretch)
     - deadzone_up at VDD 1.0 V
     - 0.75 to 1.25
     - 0.984
     - 1.006
     - 0.957
     - extracted
   * - deadzone_1v0_dn (stretch)
     - deadzone_dn at VDD 1.0 V
     - 0.75 to 1.25
     - 0.956
     - 0.981
     - 0.954
     - extracted

Every figure in the table comes from one run, the CI run of commit 047a09b (``.ci/run`` on a clean
clone, which calls ``make test``).

signoff labels the rows of the main configuration "met on the schematic", although the netlists that it
simulates hold the extracted core. Every row is met, and signoff/enndz.toml and signoff/enndz_core.toml
both ended in SIGNOFF PASS. The 2 ps and 1.0 V rows are stretch goals and gate nothing.

Dummy-node buffer
-----------------

The OTA is a one-stage folded cascode whose recycling loads have local common-mode feedback through
25 kOhm of rppd, so a differential input current moves the fold gates and the output drive grows well
beyond the rest current. Its bias is the current drawn at OTA_BIAS, and its drive scales with it. Its
output capacitors return to CPOUT, so a step of CPOUT carries DUMMY with it. The figures are from the
ota_loop bench of the CI run of commit e9c1d34 (schematic OTA, pump and bias schematics as its load),
except the drive at 20 uA of bias, which is from a signoff sim of the same bench at commit e9c1d34 with
the bias raised.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - quiescent current (uA)
     - 95
     - 71
     - 119
   * - drive with DUMMY 50 mV from CPOUT, CPOUT 0.40 to 0.68 V, source / sink (uA)
     - 184 / 190
     - 187 / 189
     - 165 / 173
   * - the same at 20 uA of bias (uA)
     - 404 / 400
     - 381 / 333
     - 366 / 370
   * - DC loop gain, idle, sourcing and sinking, CPOUT 0.40 to 0.68 V, both modes (dB)
     - 53.0 to 59.1
     - 49.3 to 64.9
     - 53.3 to 56.2
   * - phase margin, worst of the same states, every loop broken at the output drains (deg)
     - 66.3
     - 63.4
     - 63.7

Typical curves
--------------

The curves are drawn by ``make plots`` (enndz_meas/plots.py) from the raw files of a signoff sim of the
deadzone and mismatch benches at commit 6c3aeac, on the extracted core with nominal devices at each
corner's own supply. That run had the earlier recycling OTA, held CPOUT at the core's pin and ramped the
output upward for both forced states, so the curves show the shape of the characteristic and not the
figures of the table. They were not redrawn for the class-AB OTA.

Charge per reference cycle against phase error, CPOUT held at 0.55 V (commit 6c3aeac).

.. image:: gain_ratio.png

Gain G(phi) = (Q(phi) - Q(0)) / phi over the mean gain from 50 to 200 ps of the same sign, down to 2 ps.
The shaded band is the specification's 0.75 to 1.25.

.. image:: mismatch.png

UP against DN current in the forced states along CPOUT (commit 6c3aeac). The mismatch row itself is
judged on 40 mismatch samples at 1.08 V (3.33 percent, mean plus three sigma, with forced UP on a rising
and forced DN on a falling ramp of VCTRL), which the curves do not show.

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient run, so the pump's
noise is an estimate from a .noise run with static switch gates (noise bench, pump and bias from their
schematics, both sources steered into CPOUT, which is the state of the overlap).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pump current noise, both sources into CPOUT (pA/sqrt(Hz))
     - tt
     - ss_cold
     - ff_hot
   * - at 10 kHz
     - 60.2
     - 63.8
     - 56.2
   * - at 1 MHz
     - 23.2
     - 22.5
     - 23.4

These are from a signoff sim of the noise bench at commit 42f0075. The bench includes the noise of the
bench's IREF source resistance (5 MOhm), which the mirror multiplies by ten.

Referred to the PFD input, the pump contributes about S_i x (t_on / T) / (Icp / 2 pi)^2, with t_on the
overlap of the zero-phase pulses. With the tt figures (23.2 pA/sqrt(Hz) at 1 MHz, t_on = 366 ps,
T = 25 ns, Icp = 100 uA) this is 3.1e-14 rad^2/Hz, or -138 dBc/Hz, which the divide by 60 raises to
about -103 dBc/Hz at 1 MHz offset at 2.4 GHz. At lower offsets the flicker noise of the 10 kHz column
raises it. The estimate ignores the cyclostationary shape of the noise and the flicker corner of the
switches, and it is not a measured figure.

Test modes and the test controller
----------------------------------

The test controller (rtl/enndz_ctrl.sv) lets a production tester measure the pump currents at the
pad. It is clocked by REF, takes a mode word and a start, and drives TEST, HOLD_UP, HOLD_DN and FB_SEL
through sg13g2_buf_1.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - description
   * - ref_clk
     - input
     - REF, 40 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - starts a test with the mode word present at the same rising REF edge
   * - mode[1:0]
     - input
     - function: 0 normal, 1 forced UP, 2 forced DN, 3 overlapped pulses
   * - mode[2]
     - input
     - route: 1 to the pad (TEST high), 0 into the loop filter
   * - test, hold_up, hold_dn, fb_sel
     - output
     - to TEST, HOLD_UP, HOLD_DN and FB_SEL of the IP
   * - busy
     - output
     - high from start until the holds are released again, and during reset

In its idle state every output is low and the PFD works normally. While rst_n is low both holds are
asserted. Holding rst_n low until the supply is up and REF runs gives the PFD the clear that it needs
after power-up. A start with a mode other than normal, sampled on a rising REF edge, runs the following
sequence. Times are in REF periods T from the first rising edge that pumps.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - time
     - pins
   * - -3 T, the rising edge that samples start
     - HOLD_UP and HOLD_DN asserted
   * - -2 T
     - TEST set to the route bit, FB_SEL set for forced DN and overlapped pulses
   * - -0.5 T, falling edge
     - holds of the mode released: forced UP keeps HOLD_DN, forced DN keeps HOLD_UP, overlapped pulses
       release both
   * - 0 to 64 T
     - forced UP or DN on, or one overlapped pulse pair at each rising edge from 0 to 63 T
   * - 64 T (forced states), 63.5 T (overlap)
     - both holds asserted, TEST unchanged
   * - 65 T
     - TEST and FB_SEL low
   * - 66.5 T, falling edge
     - both holds released, busy low

A forced state therefore delivers exactly 64 periods of Iup or Idn (1.6 us, about 160 pC), and the
overlap mode 64 overlapped pulse pairs. TEST only changes under both holds, so no pulse is split
between the filter and the pad, and a test can pump into the loop filter with TEST low when the route
bit is 0. The controller is synthesised and routed by the kit's stock OpenROAD flow (flow/run.sh).

Real-number model
-----------------

model/enndz_pfdcp.sv is a real-number SystemVerilog model of the PFD and pump for Icarus
(``iverilog -g2012``). REF and FB edges set two flip-flops with keepers, which are cleared T_OVERLAP
after the later edge. While both are on, the current is Q_ZERO / T_OVERLAP, and a lone UP or DN pulse
carries GAIN_UP or GAIN_DN for its first 200 ps (T_EDGE) and then its forced-state current I_UP or I_DN.
The charge per cycle is therefore Q_ZERO + GAIN_UP x phi for a phase error phi from 0 to 200 ps, and the
same with GAIN_DN below zero. HOLD_UP, HOLD_DN and FB_SEL act as on the IP, so the model serves the
test controller's bench as well as loop studies.

The model bench measures the parameters on the transistors at each corner, from block simulations of the
extracted core with the OTA, and compares the model with a separate transistor run at +50 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - parameter
     - tt
     - ss_cold
     - ff_hot
   * - GAIN_UP (uA)
     - 104.35
     - 104.89
     - 106.97
   * - GAIN_DN (uA)
     - 103.68
     - 102.79
     - 105.71
   * - Q_ZERO (fC)
     - -0.549
     - -0.098
     - +0.641
   * - I_UP (uA)
     - 101.36
     - 100.65
     - 102.81
   * - I_DN (uA)
     - 101.67
     - 100.98
     - 102.50
   * - T_OVERLAP (ps)
     - 366.5
     - 588.3
     - 253.4
   * - charge at +50 ps, model / transistors (fC)
     - 4.668 / 4.800
     - 5.147 / 5.157
     - 5.990 / 6.250
   * - charge_error_pct
     - -2.74
     - -0.20
     - -4.17

The parameters and errors are from the CI run of commit ca762ca, with the earlier OTA and CPOUT held
at the core's pin. The model row of the CI run of commit 047a09b is in the table above.

To use the model, instantiate enndz_pfdcp with these parameters, drive ref_clk, fb_clk, hold_up,
hold_dn and fb_sel as the IP's pins, and read current (A into CPOUT) or charge (C). The parameters of
any corner are written by the model bench to model_parameters.txt in its run folder. ``make
model-curve`` gives the charge against phase from -T to +T on the model, and ``make model-loop`` the
synthesizer loop's answer to a frequency step (VCO gain of 500 MHz/V assumed, a 25 MHz step settles in
2.2 to 2.3 us with 21 percent overshoot of VCTRL and no cycle slip at any corner). The model, its bench
and both sweeps are described in the Real-number model reference page, with their results.

Layout
------

.. image:: enndz_core.png

enndz_core is one cell of 262.2 by 137.1 um (0.036 mm2), drawn from the kit's parameterized cells by
layout/enndz_core.py in KLayout's batch mode. The PFD sits above the pump in four levels whose halves
are mirror images about the vertical axis, with the switch drivers of each pair on the side of the pair
that they drive. The pump's PMOS and NMOS source units form two common-centroid rows with a dummy at each
end. The PMOS reference unit sits at the centre of its row, and the NMOS reference diode, the unit that
feeds the PMOS reference and the OTA's bias sink are each split into two halves placed symmetrically
about the axis, so every device that sets an output current has its centroid on the axis. The switch
pairs sit on the axis so that CPOUT and DUMMY leave on wires of equal length. The CI run of commit
047a09b found no DRC error and an LVS match (signoff/enndz_core.toml, SIGNOFF PASS), and the project's own
measurement of LU.b and the wide-line spacing rules passed.

Open items
----------

Every row of the specification is built and judged in CI. The items that stay open are budgets of the
design plan that sit below the rows, and they are listed in signoff/pending, which CI prints.

- The switch budgets are missed on the extracted core (switch-node excursions up to 88 mV against
  50 mV, gate edges up to 71 ps against 30 ps, overlap 574 ps at ss_cold against 350 ps). The
  dead-zone, offset and gain-balance rows that these budgets serve are met. The pump current 100 ps after
  its edge is now read behind the mux, where it no longer measures the pump's own settling, so that
  budget is not judged.
