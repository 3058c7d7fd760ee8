# ENNDZ

ENNDZ is the phase-frequency detector and charge pump of a 2.4 GHz integer-N synthesizer (40 MHz
reference, divide by 60) on IHP SG13G2, built from sg13_lv MOS at 1.2 V. It turns the time between the
reference (REF) and the divided VCO clock (FB) into charge on the loop filter, and it keeps that charge
proportional to the phase error down to 10 ps. The pump sources never turn off: a pulse only steers
100 uA between the output and a dummy node that an OTA holds at the output voltage. The reset of the
PFD is taken from the switch gates, after the drivers, so a reset can never end before both switch
pairs are fully on, and a keeper per side holds an edge that arrives while its flip-flop is still
busy, so a cycle slip never gives a cycle of the wrong sign. The held edge is pumped in the next
cycle, so after a slip the charge follows the phase error plus that period until FB has made it up.

```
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
```

## Results

The figures below come from the CI run (`.ci/run` on a clean clone, which calls `make test`) of commit
047a09b. Against the CI run of commit daf2464 the new deck settings and the test-mode capacitor moved
the dead-zone, offset, gain-balance, kpd, model and buffer-margin figures, and DUMMY's peak in the
testmode bench fell by 4.6 to 8.2 mV. Every bench that holds the core simulated enndz_core from its extracted netlist (capacitance
only, Magic's extraction of build/gds/enndz_core.gds), and the OTA, filter, mux and kit cells from their
schematics. signoff's table for signoff/enndz.toml labels these rows "met on the schematic", although
the netlists that it simulated hold the extracted core. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives), and where a bench runs twice at a corner
(feedback 1 percent slow / fast) both values are given. The run printed SIGNOFF PASS for both
signoff/enndz.toml and signoff/enndz_core.toml, every row met and every planted fault caught.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, kpd | 90 to 110 uA | 100.5 | | |
| function, kpd | 80 to 120 uA | 100.5 | 101.3 | 102.3 |
| function_ss_high_supply (own row), kpd at 1.32 V | 80 to 120 uA | | 100.1 | |
| deadzone_up | 0.75 to 1.25 | 0.963 | 1.003 | 0.945 |
| deadzone_dn | 0.75 to 1.25 | 0.951 | 0.961 | 0.960 |
| deadzone_up_mismatch | 0.75 to 1.25 | 40 samples, 0.941 to 0.990 | | |
| deadzone_dn_mismatch | 0.75 to 1.25 | 40 samples, 0.928 to 0.988 | | |
| offset | -20 to 20 ps | 5.0 | -0.6 | -8.2 |
| gain_balance (own row) | -5 to 5 % | 1.07 | 1.13 | 2.39 |
| mismatch, mean + 3 sigma at 1.08 V | at most 6 % | 3.32 (40 samples) | | |
| mismatch_corners (own row), nominal devices at 1.08 V | at most 2 % | 1.26 | 1.65 | 1.57 |
| ripple | at most 3 mV | 0.14 | 0.12 | 0.17 |
| ripple_kick (own row), the plan's budget for the switch kicks | at most 1 mV | 0.14 | 0.12 | 0.17 |
| frequency | 120 of 120 cycles | 120 / 120 | 120 / 120 | 120 / 120 |
| slip_release (own row) | 12 of 12 cycles | 12 / 12 | 12 / 12 | 12 / 12 |
| slip_ss_high_supply (own row), FB 1 percent fast at 1.32 V | 12 of 12 cycles | | 12 | |
| dummy_tracking_frequency (own row), peak DUMMY minus CPOUT | at most 50 mV | 35.5 / 35.3 | 37.1 / 37.4 | 37.3 / 35.6 |
| testmode, test inputs from the controller | -3 to 3 % | -0.27 | -0.12 | -0.29 |
| dummy_tracking_testmode (own row), peak DUMMY minus CPOUT | at most 50 mV | 37.2 | 38.4 | 38.1 |
| power | at most 500 uW | 347.0 | | |
| ota_stability, CPOUT on its network in normal operation and test mode | at least 60 deg | 66.4 | 63.4 | 64.5 |
| ota_range (own row), CPOUT at 0.40 and 0.68 V | at least 60 deg | 66.3 | 65.2 | 63.7 |
| startup | at most 2 us | 0.25 | 0.07 | 0.31 |
| model, model against transistors at +50 ps | -10 to 10 % | -2.96 | -1.42 | -2.68 |
| logic_bench, failed checks of the controller bench | 0 | 0 of 119 | | |
| logic_reset, unknown outputs after reset (RTL and kit-mapped netlist) | 0 | 0 of 376 samples | | |
| route, violations of the routed controller | 0 | 0 | | |
| slack, worst of setup and hold at the slow and fast corners, 5 % derate | at least 0 ns | 0.097 | | |
| core_function, kpd of the core alone (enndz_core configuration, extracted) | 80 to 120 uA | 101.6 | 100.6 | 105.1 |
| deadzone_2ps_up (stretch) | 0.75 to 1.25 | 0.951 | 0.996 | 0.938 |
| deadzone_2ps_dn (stretch) | 0.75 to 1.25 | 0.959 | 0.963 | 0.955 |
| deadzone_1v0_up (stretch) | 0.75 to 1.25 | 0.984 | 1.006 | 0.957 |
| deadzone_1v0_dn (stretch) | 0.75 to 1.25 | 0.956 | 0.981 | 0.954 |

The model row compares the real-number model, with parameters from block simulations of the extracted
core at the same corner, against a transistor run. logic_bench and logic_reset run the controller and
the model in Icarus, and route and slack come from the controller's run through the stock OpenROAD
flow; these four are judged once, at tt. The PFD state is set by a reset at the start of every bench.
The datasheet (doc/datasheet.rst) gives every row with its condition and the curves of the main figures.

The loop, core and deadzone benches read the pump's gain by the same definition, kpd = (Q(+100 ps) -
Q(-100 ps)) / 200 ps, at tt: 100.5 uA into VCTRL with the filter and the VCO load (loop), 101.6 uA
with VCTRL held behind the mux (core) and 101.2 uA in the deadzone bench, whose UP and DN gains over
50 to 200 ps are 100.7 and 99.6 uA. The three agree within 1.1 percent. The loop bench holds each phase
for four windows and reads the last, because the filter's 10 pF shunt hands its charge on to the 100 pF
through 8 kOhm over a few windows.

The OTA (ota_loop bench, pump and bias schematics as its load) draws 95 uA at tt (71 at
ss_cold, 119 at ff_hot). With DUMMY 50 mV from CPOUT it sources at least 165 uA and sinks at
least 173 uA over CPOUT from 0.40 to 0.68 V at every corner, against pump currents of 101 to 106 uA,
and 404 (source) and 400 (sink) uA at 20 uA of bias at tt (signoff sim of the same bench at e9c1d34
with the bias raised), so the drive scales with the bias. Read with every loop broken at its output
drains and CPOUT on its network, its DC loop gain is 48.7 to 64.3 dB and its phase margin 63.4 to 69.5
degrees in normal operation and 64.5 to 68.1 degrees in test mode at 0.55 V. In the frequency bench DUMMY returns to within 3 mV of CPOUT 2.0 to 2.5 ns
after its peak where the run leaves a gap to return in, and leaving a test moves VCTRL by -3.6 to -3.1 mV in the testmode bench.

The deadzone bench also prints the plan's budgets at the switches. On the extracted core, with VCTRL held
behind the mux:

| budget | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PMOS / NMOS switch-node excursion, zero phase | 50 mV | 54 / 55 | 89 / 82 | 50 / 43 |
| switch-gate edge, 10 to 90 percent | 30 ps | 52 | 71 | 46 |
| overlap at the switch gates | at most 350 ps at ss_cold | 357 | 573 | 245 |
| UP against DN pulse end over 2 to 200 ps | 5 ps | 6.0 | 3.4 | 9.9 |
| UP against DN path skew | 5 ps | 0.3 | 6.0 | -1.9 |
| UP / DN gain | within 5 % of each other | 100.7 / 99.6 uA | 98.4 / 97.3 uA | 105.3 / 102.8 uA |
| DUMMY minus CPOUT between pulses | 3 mV | -0.18 | -0.18 | -0.65 |

The pump current 100 ps after its edge is read at the meter behind the mux, where the loop gate and the
OTA's capacitors to CPOUT spread each edge over a few nanoseconds, so it no longer measures the pump's
own settling (-67 to -97 percent of DC at 100 ps) and its budget is not judged. The charge of each window
is unchanged by the spreading, because the window closes 12.5 ns after the edge.

The deadzone deck integrates by the trapezoidal rule at reltol = 5e-5 and chgtol = 1e-16, with a step
limit of 0.5 ns. `make accuracy` reruns it with reltol, abstol, vntol, chgtol, the print step and the
step limit ten times tighter and compares the charge of every window, where the plan asks that Q move by
less than 0.05 fC (0.01 fC at 2 ps). On the extracted core (make accuracy at commit 34b1e3e) Q moved by at most 0.009, 0.030 and 0.007 fC at
tt, ss_cold and ff_hot, and by at most 0.008, 0.008 and 0.001 fC in the 2 ps windows. The gear deck at
reltol = 1e-5 that it replaces moved Q by up to 0.12 fC at ss_cold and 0.094 fC at 2 ps against a deck ten
times tighter. The settings tried are under Simulator settings.

`make crossings` runs each block's short benches, the mismatch bench included, on the extracted core at
the crossings of the specification's ranges: ss with 1.32 V and -40 C (ss_cold_high), ff with 1.08 V
and 85 C (ff_hot_low), ff devices with wcs passives (ff_wcs) and ss devices with bcs passives (ss_bcs),
each at 27 C and 1.2 V where not named. Its run at commit 1eada4d met every row there except slip_release
at ss_cold_high, where the slip bench found no operating point. The slip and frequency benches then got
the loop bench's 1 TOhm shunt on every node (Design failures), with which the slip bench met 12 of 12
cycles at ss_cold_high with either feedback offset, and the frequency bench, which make crossings does not
run, met 120 of 120 there. That case stays as the project row slip_ss_high_supply, beside
function_ss_high_supply from the crossings before.

| bench | figure | ss_cold_high | ff_hot_low | ff_wcs | ss_bcs |
|---|---|---|---|---|---|
| loop | kpd (uA) | 100.8 | 103.4 | 100.8 | 104.0 |
| deadzone | ratio_up / ratio_dn | 0.999 / 0.944 | 0.950 / 0.963 | 0.973 / 0.959 | 1.003 / 0.928 |
| deadzone | ratio at +-2 ps (stretch) | 0.994 / 0.950 | 0.945 / 0.967 | 0.967 / 0.950 | 0.997 / 0.930 |
| deadzone | static phase offset (ps) | 1.1 | 10.1 | 2.1 | 7.6 |
| deadzone | gain balance (%) | 1.77 | 0.90 | 1.78 | 1.39 |
| deadzone at 1.0 V (stretch) | ratio_up / ratio_dn | 1.065 / 1.018 | 0.960 / 0.960 | 0.969 / 0.948 | 1.068 / 0.948 |
| mismatch, nominal, 1.08 V | worst (%) | 1.66 | 1.58 | 1.38 | 1.28 |
| slip | cycles of 12, FB slow / fast | 12 / 12 | 12 / 12 | 12 / 12 | 12 / 12 |
| frequency | cycles of 120, FB slow / fast; peak DUMMY minus CPOUT (mV) | 120 / 120; 33.1 / 33.5 | | | |
| ripple | in-cycle peak-to-peak (mV) | 0.16 | 0.12 | 0.09 | 0.19 |
| ripple | power (uW) | 362.3 | 329.5 | 364.9 | 332.0 |
| testmode | error (%) | -0.25 | -0.27 | -0.28 | -0.23 |
| testmode | peak DUMMY minus CPOUT (mV) | 40.0 | 44.5 | 38.0 | 47.7 |
| ota_loop | phase margin at 0.55 V / at 0.40 and 0.68 V (deg) | 66.5 / 66.1 | 69.7 / 68.3 | 61.8 / 62.2 | 71.6 / 68.7 |
| ota_loop | DC loop gain, worst state (dB) | 50.4 | 38.6 | 55.5 | 51.0 |
| ota_loop | quiescent current (uA) | 74.9 | 114.3 | 106.9 | 84.5 |
| ota_loop | drive at 50 mV, source / sink (uA) | 220 / 221 | 149 / 155 | 239 / 247 | 139 / 145 |
| startup | settling (us) | 0.15 | 0.31 | 0.27 | 0.21 |

The slip and frequency figures at ss_cold_high come from a rerun with the shunt (signoff sim of commit
a442e43), the others from the run at commit 1eada4d. At tt the shunt moved the slip bench's reset release
from 1424.4 to 1424.7 ps and its largest window charge by 0.01 fC. The OTA's DC loop gain falls to
38.6 dB at ff_hot_low (fast devices at 85 C and 1.08 V) with CPOUT at 0.68 V, and to 46.4 dB there idle
at 0.55 V, against the plan's 50 dB. DUMMY still sits within 1.04 mV of CPOUT between pulses there
(deadzone bench), inside the plan's 3 mV, and every row holds, so the miss stays with the OTA's other
budget misses in signoff/pending.

## Blocks

| block | file | contents |
|---|---|---|
| enndz_pfd | circuit/enndz_pfd.sp | input selectors, two static D flip-flops with reset, holds and keepers, reset sensed from the switch gates, switch drivers per side |
| enndz_cp | circuit/enndz_cp.sp | cascoded PMOS and NMOS sources of ten units each, two differential switch pairs, 2 pF dummy-node decoupling |
| enndz_bias | circuit/enndz_bias.sp | cascode mirror from IREF, one unit of each pump device, 10 uA for the OTA |
| enndz_core | circuit/enndz_core.sp | enndz_pfd, enndz_cp and enndz_bias with their wiring, drawn as one cell by layout/enndz_core.py |
| enndz_ota | circuit/enndz_ota.sp | dummy-node buffer, one-stage folded cascode with class-AB drive (split NMOS input pair, recycling loads with local common-mode feedback through rppd, output at the cascode node, output capacitors returned to CPOUT), drive in proportion to the bias current at OTA_BIAS |
| enndz_filter | circuit/enndz_filter.sp | rppd 8 kOhm in series with 100 pF of cap_cmim, shunted by 10 pF |
| enndz_mux | circuit/enndz_mux.sp | loop transmission gate and pad T-switch whose middle node is tied to DUMMY when off |
| enndz | circuit/enndz.sp | the whole circuit with its top-level wire loads |

The core is the only drawn block. Every bench that holds it simulates its extracted netlist (capacitance
only), and the OTA, filter and mux are simulated from their schematics with estimated wire loads at the
level that owns each net.

## Model and test controller

| part | file | contents |
|---|---|---|
| enndz_pfdcp | model/enndz_pfdcp.sv | real-number model: flip-flops with keepers, reset after the overlap, Q(0) over the overlap, the gain of each sign for the first 200 ps of a lone pulse and then the forced-state current |
| enndz_loop | model/enndz_loop.sv | the synthesizer loop around the model, with the specification's filter solved exactly, a VCO at 2.4 GHz with an assumed 500 MHz/V and the divide by 60 |
| enndz_ctrl | rtl/enndz_ctrl.sv | test controller clocked by REF: mode word of two function bits and a route bit, start, 64-cycle count, holds asserted on a rising edge and released on a falling one |

The model and its sweeps are described in doc/model.rst, and the controller's sequence in the
datasheet. The controller goes through the kit's stock OpenROAD flow with flow/run.sh (flow/config.mk,
flow/enndz_ctrl.sdc), with CORNERS = slow fast and the kit's own Liberty. Its timing is judged by
flow/timing.tcl with one corner loaded at a time and a 5 percent derate on cells and wires. The kit's
extraction rules for the flow hold one nominal RC model, so both corners are timed on the same SPEF and
there are no separate maximum and minimum RC corners.

## Layout

![enndz_core](doc/enndz_core.png)

layout/enndz_core.py draws enndz_core in KLayout's batch mode from the kit's PCells and writes
build/gds/enndz_core.gds, which is not committed. It places and connects by explicit coordinates, with
no router, and reads the PFD from its schematic, so a change of size in circuit/enndz_pfd.sp is drawn
without editing the script. The PFD sits above the pump in four levels, each a row pair with its own
short channel, with the drivers and sense stages in the level nearest the pump. In every
level the two halves are mirror images about the cell's vertical axis, and the drivers of each pair sit
on the side of the pair that they drive. Nets between levels rise on Metal5. The pump sits on the axis.
Its PMOS source units and the mirror's PMOS reference unit form one common-centroid row with the
reference at the centre and a dummy at each end. The NMOS source units form a second row, where the
mirror's NMOS reference diode, the unit that feeds the PMOS reference and the OTA's bias sink are each
drawn as two halves placed symmetrically about the axis, so every device whose current sets an output
current has its centroid on the axis and a linear gradient along a row cancels in the UP/DN ratio. Their
cascodes follow them in the row above. The switch pairs sit on the axis so that CPOUT and DUMMY leave on
wires of equal length. The two gate wires of each pair are matched in length (47.8 um for UP and UPB,
81.9 um for DN and DNB), lie between their partner and a supply, and never run beside the other pair's
wires. The pump table of the script is checked against
the schematic at every build. `make png` draws the picture above with layout/png.py, and layout/rules.py
measures LU.b and the wide-line spacing rules on the GDS on its own (`make rules`, run in CI).

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| VSSF | supply | loop filter return, joined to VSS outside the IP |
| REF | input | 40 MHz reference clock, CMOS levels |
| FB | input | divided VCO clock, CMOS levels |
| IREF | input | 10 uA reference current, sourced by the bench and sunk by the bias mirror |
| VCTRL | output | loop filter node |
| PAD | analog | to the padres side of sg13g2_IOPadAnalog, kept between VSS and VDD |
| TEST | input | routes CPOUT to PAD and opens the filter path |
| HOLD_UP, HOLD_DN | input | hold the UP or DN flip-flop and its keeper cleared |
| FB_SEL | input | clocks the DN flip-flop from REF instead of FB |

The test inputs are low in normal operation. After power-up both holds must be asserted, with the
controller's rst_n held low, until VDD is within its range and REF runs. Forced UP is HOLD_DN alone,
forced DN is HOLD_UP with FB_SEL, and overlapped pulses are FB_SEL alone. A test is entered and left
with both holds asserted around the change of TEST, and the holds are released on a falling REF edge.

## Using the project

The project needs ngspice 45 (with XSPICE and d_cosim), KLayout, Icarus Verilog 13, Yosys with
read_slang, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with
`venv`, and the `signoff` command, which is the project's sign-off. Only a run that ends in SIGNOFF PASS
is signed off. The make targets do all the set-up on a fresh machine (a Python environment with numpy,
pytest and the klayout module in build/venv, and matplotlib for `make plots`).

| command | what it does |
|---|---|
| `make loop` | the main job: the loop bench at tt, which prints kpd |
| `make gds` | draws build/gds/enndz_core.gds |
| `make png` | draws doc/enndz_core.png from the GDS |
| `make test` | the tests: pytest, the own layout rules, then `signoff run` on every configuration in signoff/ side by side, then the open items |
| `make accuracy` | the deadzone bench at tt, ss_cold and ff_hot, rerun with its tolerances, print step and step limit ten times tighter (outside CI) |
| `make crossings` | each block's shortest benches at the crossings of the supply, temperature and passive ranges (outside CI) |
| `make cosim` | compiles the controller for the testmode bench (build/cosim), which `make test` does first |
| `make logic` | the controller bench around the model and the reset tests, as the logic bench runs them |
| `make flow` | the controller through the stock OpenROAD flow (build/flow), with its route and slack figures |
| `make model-curve` | charge against phase from -T to +T on the model at each corner (build/model_curve.csv, outside CI) |
| `make model-loop` | the loop's answer to a frequency step on the model (build/model_loop*.csv, outside CI) |
| `make plots` | the datasheet's curves in doc/ from a run of the deadzone and mismatch benches (outside CI) |

`signoff sim signoff/enndz.toml BENCH --corner tt` runs one bench while designing.
`python3 -m enndz_meas.stimuli` rewrites the generated source files in benches/stimuli/.

## Verification

Each bench is a plain ngspice deck under benches/. Decks that need charge write a raw file, and the
measurement package (enndz_meas) integrates the pump current over windows centred on each REF edge at
the IP, from half a period before the edge to half a period after it. Q(phi) is the net charge into
the output in one window. The pump's next stage is the loop gate, so every bench that holds the output
holds VCTRL behind the mux and meters the current there. The first REF edge in the raw file must be the schedule's first edge (20 ns, or
45 ns in the slip bench), so a run saved from a late start fails. The deadzone bench starts with one
settling window at zero phase and then gives each phase one window. A second window of the same phase
read within 0.01 fC of the first up to 10 ps and within 0.04 fC up to 200 ps at tt, ss_cold and ff_hot
(schematic, reltol = 1e-5), so one window a phase halves the run against the two of the plan.

| bench | circuit | figures |
|---|---|---|
| loop | enndz into its filter, 0.5 pF VCO load, a meter between the mux and the filter node with the VCO load on the metered side, each phase held for four windows and the last read | kpd = (Q(+100 ps) - Q(-100 ps)) / 200 ps, charge into VCTRL |
| deadzone | enndz_core, OTA and mux, VCTRL held at 0.55 V, trapezoidal integration at reltol = 5e-5 and chgtol = 1e-16 | dead-zone ratios at +-10 and +-2 ps, static phase offset, UP and DN gains and their balance, mean DUMMY minus CPOUT between pulses, switch-node excursions, gate edge, pulse skew, overlap, end shift and pump settling |
| mismatch | enndz_core, OTA and mux, forced UP along a VCTRL ramp from 0.40 to 0.68 V in 200 ns, then forced DN along the ramp back down, so the current into the output capacitance cancels in UP minus DN | worst abs(Iup - Idn) over their mean |
| ripple | enndz, inputs in phase, filter from 0.55 V, pad at VSS through the kit's analog pad | in-cycle peak-to-peak on VCTRL, supply power with IREF |
| frequency | enndz_core, OTA and mux, VCTRL held at 0.55 V, 120 cycles with FB 1 percent slow or fast | cycles with the right sign, start phase, charge after the slip, peak DUMMY minus CPOUT |
| slip | the same, with the slip edge placed at the reset release measured in the same run | cycles of 12 with the right sign |
| testmode | enndz with the kit's analog pad, pad and VCTRL held at 0.55 V, test inputs from the controller in Icarus through d_cosim, bridges and sg13g2_buf_1 | pad against in-loop current, forced UP and DN in loop UP, loop DN, pad UP and pad DN tests read from the test pins, charge on leaving the last test |
| ota_loop | OTA with the schematic pump and bias, the mux, filter, VCO load and the kit's analog pad with a tester source, CPOUT set to 0.40, 0.55 or 0.68 V through 1 MH, normal operation and test mode, every loop broken at the output drains by voltage and current injection (Tian's method) | phase margin and DC gain in both modes, idle, sourcing and sinking the pump current, quiescent current, drive with 50 mV of error |
| core | enndz_core alone (its own configuration) with the OTA and mux, VCTRL held at 0.55 V, the deadzone bench's settings, one settling window and one window a phase at 0 and +-100 ps | kpd and Q(0) from the VCTRL current |
| startup | enndz_core and OTA, 1 us supply ramp | time to pump current within 2 percent and DUMMY within 10 mV |
| noise | pump and bias schematics with both sources steered into CPOUT, OTA, .noise | current noise density at 10 kHz and 1 MHz, an estimate for the clocked circuit |
| model (command) | block runs of enndz_core and the OTA (zero phase and +-50 to +-200 ps, forced states at 0.55 V), the model in Icarus, a separate transistor run at +50 ps | model parameters, charge_error_pct |
| logic (command) | controller and model in Icarus, reset tests on the RTL and on the netlist mapped to the kit's cells | failures, reset_unknowns |
| flow (command) | the controller through the stock OpenROAD flow, then OpenSTA at the slow and fast corners | route_violations, slack_ns |

The testmode bench compiles the controller with a count of 8 in place of 64 (benches/enndz_ctrl_cosim.sv),
so each forced state lasts 8 periods and the bench stays within its CI time. The sequence on the pins is
otherwise the controller's own, and the 64-cycle count is judged by the logic bench.

### Simulator settings

Each transient deck runs at the settings that keep its own figures within their accuracy of the same deck
run ten times tighter (reltol, abstol, vntol, chgtol, the print step and the step limit each a tenth), at
tt and ss_cold. Without a step limit ngspice takes the print step as the largest step, which set about a
third of the deadzone deck's time points. Every setting was tried in runs of this session on the
extracted core, on decks that `signoff sim` wrote at commit ccf7972, rerun with ngspice's rusage to count
the transient iterations, which do not depend on the machine's load.

The deadzone deck was judged on the charge of every window against a reference with reltol = 1e-6,
abstol = 1e-13, vntol = 1e-7, chgtol = 1e-15 and a 5 ps step (the old deck ten times tighter, 257,404
iterations at tt). That reference agrees within 0.0025 fC with the chosen deck's own tight rerun and
within 0.004 fC with trapezoidal integration at reltol = 1e-5 and chgtol = 1e-16. The table gives the
largest change of Q against it over the windows at 0, +-10 and +-50 to +-200 ps, then over the 2 ps
windows, in fC. The limits are 0.05 and 0.01 fC. The iterations are those of the whole schedule at tt,
before the phase runs were cut to end 1 ns after their last window.

| integration | reltol | chgtol | step limit | iterations at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| gear (before) | 1e-5 | 1e-14 | 50 ps | 57,887 | 0.050 / 0.032 | 0.119 / 0.094 | 0.047 / 0.005 |
| gear | 1e-5 | 1e-14 | 0.5 ns | 46,906 | 0.051 / 0.031 | 0.130 / 0.093 | 0.037 / 0.008 |
| gear | 1e-4 | 1e-14 | 0.5 ns | 23,177 | 0.298 / 0.180 | 0.828 / 0.545 | 0.218 / 0.018 |
| gear, trtol = 1 | 1e-4 | 1e-14 | 0.5 ns | 40,510 | 0.056 / 0.036 | 0.173 / 0.181 | |
| gear | 1e-4 | 1e-16 | 0.5 ns | 62,925 | 0.030 / 0.023 | 0.073 / 0.030 | |
| trapezoidal | 1e-5 | 1e-14 | 0.5 ns | 35,396 | 0.028 / 0.021 | 0.110 / 0.049 | |
| trapezoidal | 1e-4 | 1e-16 | 0.5 ns | 47,907 | 0.016 / 0.011 | 0.047 / 0.016 | 0.008 / 0.002 |
| trapezoidal | 1e-4 | 1e-16 | 1 ns | 47,576 | 0.016 / 0.011 | 0.053 / 0.016 | |
| trapezoidal | 1e-4 | 5e-17 | 0.5 ns | 51,417 | 0.014 / 0.011 | 0.036 / 0.014 | |
| trapezoidal, trtol = 3 | 1e-4 | 1e-16 | 0.5 ns | 59,238 | 0.006 / 0.007 | 0.021 / 0.005 | |
| trapezoidal | 7e-5 | 1e-16 | 0.5 ns | 52,726 | 0.011 / 0.012 | 0.027 / 0.016 | |
| trapezoidal (chosen) | 5e-5 | 1e-16 | 0.5 ns | 57,508 | 0.007 / 0.007 | 0.028 / 0.007 | |
| trapezoidal | 1e-5 | 1e-16 | 0.5 ns | 89,516 | 0.002 / 0.001 | 0.004 / 0.001 | |

Gear at reltol = 1e-6 with chgtol = 1e-17 stopped with "timestep too small". The chosen deck at ff_hot
is judged by make accuracy above. The same settings serve the core bench. The phase runs (deadzone,
core, loop and the model's phase decks) now end 1 ns after their last window closes, where they ran a
period and a half longer before, which takes 9 percent off the deadzone run.

The other decks were judged on their own figures against their ten-times-tighter reruns. Each cell gives
the figure of the old deck / the new deck / the new deck's tight rerun, and the iterations are at tt.

| deck | old settings | new settings | figure | tt | ss_cold | iterations |
|---|---|---|---|---|---|---|
| core | gear, reltol 1e-5, 50 ps | the deadzone deck's | kpd, uA | 101.90 / 101.60 / 101.55 | 101.35 / 100.62 / 100.49 | 15,744 / 15,580 |
| loop | gear, reltol 1e-4, 50 ps | trapezoidal, chgtol 1e-16, 0.5 ns | kpd, uA | 101.58 / 100.50 / 100.45 | 104.72 / 101.32 / 101.20 | 20,831 / 30,087 |
| ripple | 100 ps | 100 ps, limit 0.5 ns | ripple, mV | 0.1425 / 0.1425 / 0.1459 | 0.1217 / 0.1217 / 0.1128 | 19,944 / 16,264 |
| startup | 1 ns | 1 ns, limit 5 ns | settling, us | 0.2493 / 0.2494 / 0.2497 | 0.0696 / 0.0700 / 0.0703 | 7,922 / 1,985 |
| frequency | reltol 1e-4, 100 ps | reltol 5e-4, limit 0.5 ns | DUMMY peak, FB slow, mV | 35.54 / 35.54 / 35.60 | 37.27 / 37.13 / 37.37 | 274,693 / 137,377 |
| slip | reltol 1e-4, 50 ps | reltol 1e-3, limit 0.5 ns | DUMMY peak, FB slow, mV | 33.41 / 33.77 / 33.41 | 35.43 / 35.65 / 35.43 | 40,564 / 17,249 |
| mismatch | gear, 200 ps | trapezoidal, limit 0.3 ns | worst_pct | 1.273 / 1.263 / 1.266 | 1.665 / 1.653 / 1.658 | 9,477 / 6,394 |
| testmode | gear, 100 ps | trapezoidal, limit 0.2 ns | DUMMY peak, mV | 41.81 / 41.80 / 41.80 | 46.60 / 46.60 / 46.60 | 64,222 / 40,710 |
| model | gear, reltol 1e-5, 50 ps | trapezoidal, limit 1 ns | charge_error_pct | -3.06 / -2.87 / -2.52 | -2.28 / -1.57 / -1.39 | 71,267 / 40,302 |

The frequency and slip benches counted 120 of 120 and 12 of 12 cycles in every run, the old deck, the
new one and the tight reruns, and the frequency bench's start phase moved by up to 1.9 ps against its
tight rerun at ss_cold. The testmode bench's error_pct moved by less than 0.0001 points. The model's
charge error moved by 0.5 and 0.9 points with the old deck against its tight rerun, and by 0.4 and 0.2
with the new one. The deadzone, frequency, slip, mismatch, testmode and model searches ran before the test-mode
capacitor was added to the mux, and the CI run of 047a09b includes it. ota_loop is an ac bench, and its tight rerun
(tolerances a tenth, 400 points a decade) moved every margin by less than 0.011 degrees.

With gear and a 0.5 ns limit alone the loop bench read 101.29 and 105.89 uA against 100.52 and
101.40 uA from its tight rerun, and trapezoidal integration at reltol 5e-5 read 100.47 and 101.28 uA, so
the old deck's 3.5 uA at ss_cold was its own error. The ripple bench's power moved by less than 0.1
percent in every run.

Each changed deck was compared with its deck of commit 1eada4d in runs made side by side at tt: the decks
that `signoff sim` wrote from both trees, rerun together by hand with ngspice's rusage, or, for the
frequency, slip, mismatch, testmode and model decks, the runs of the settings search. Transient
iterations do not depend on the machine's load, and CPU time moves by up to 1.5 times with it. CI's CPU
is projected from these ratios and the units of the CI run of commit daf2464, whose decks differ from
those of 1eada4d only by the frequency and slip benches' shunt (which moved neither bench's CPU by more
than 2 percent). A unit is one deadzone run at tt in the same CI run (115 s in that of daf2464). The
model bench's three decks are counted together.

| bench | CPU a run at tt, old / new | transient iterations at tt, old / new | runs in CI | units in CI, daf2464 | projected units | units in CI, 047a09b |
|---|---|---|---|---|---|---|
| deadzone | 130.2 / 119.6 s | 57,887 / 53,209 | 46 | 44.9 | 41.3 | 44.1 |
| frequency | 554 and 560 / 270 and 275 s | 274,693 and 273,401 / 137,377 and 137,509 | 6 | 26.7 | 13.4 | 11.8 |
| mismatch | 22.5 / 15.6 s | 9,477 / 6,394 | 43 | 7.2 | 4.9 | 4.7 |
| slip | 105 and 100 / 48 and 47 s | 40,564 and 42,061 / 17,249 and 17,734 | 7 | 5.1 | 2.2 | 2.3 |
| testmode | 194 / 111 s | 64,222 / 40,710 | 3 | 3.8 | 2.4 | 2.2 |
| model | 180 / 82 s | 71,267 / 40,302 | 9 | 3.8 | 2.2 | 1.7 |
| loop | 57.8 / 71.5 s | 23,526 / 30,087 | 4 | 1.7 | 2.2 | 2.2 |
| core | 46.1 / 37.0 s | 20,103 / 15,580 | 3 | 1.1 | 0.9 | 0.9 |
| ripple | 48.3 / 40.1 s | 20,061 / 16,264 | 3 | 1.2 | 1.0 | 0.9 |
| ripple (planted faults) | | | 3 | 1.2 | 1.0 | 0.9 |
| startup | 15.4 / 4.5 s | 7,922 / 1,985 | 3 | 0.4 | 0.1 | 0.1 |
| loop (planted fault) | | | 1 | 0.4 | 0.5 | 0.5 |
| ota_loop | 8.3 / 25.0 s | ac analyses only | 3 | 0.3 | 0.9 | 0.6 |

The projection comes to 74.9 units (73.0 in ngspice and 1.9 in the rest of CI), or 75 percent of the 99.5 units of the CI run of daf2464,
against the 70 percent asked for. The deadzone bench is 45 percent of CI, and its accurate deck costs
about what the old one did: the saving there is the shorter run alone. A sample run that leaves out the
+-2 ps windows (12 in place of 14, which no sample row reads) took 12.8 percent fewer iterations in three
samples at tt, with ratio_up and ratio_dn within 0.003 of the whole schedule, but the locked sample rows
read the deadzone bench, so that run is not in CI and not in the projection.

The CI run of commit 047a09b took 10,125 s of CPU (user and system time of `bash .ci/run`) and 47
minutes 51 seconds of wall time on eight cores, which other simulations shared for its first half, so
its deadzone unit was 136 s against 115 s in the CI run of daf2464 on the same machine. Its ngspice runs
took 72.7 units and the whole run 74.4 units, 75 percent of the 99.5 units of daf2464. The loop bench
costs 28 percent more iterations, because its old deck read kpd 3.5 uA high at ss_cold, and the
ota_loop bench three times its old CPU, because it now runs every point in both modes on a copy of the
deck with the buffer's drains apart.

The in-cycle ripple of a window is its peak-to-peak after the straight line between its first and last
values is removed, so the slow settling of the filter is not counted. The measurement package is tested
on synthetic pulse trains of known charge and on truncated and garbled raw files (`tests/`).

The faults check of `signoff run` plants each of these patches in a copy of the project and requires
the named item to fail there. Each patch begins by saying that it is a deliberate test bug.

| patch | slip | caught by |
|---|---|---|
| tests/faults/filter_shunt_on_zero.patch | the loop filter's ripple shunt capacitors tied to the zero node in place of VCTRL (ripple 1.25 to 1.71 mV in the CI run of e9c1d34) | ripple_kick row |
| tests/faults/ota_inputs_exchanged.patch | INN listed before INP in the OTA's subcircuit line, so the dummy-node buffer has positive feedback (kpd 192.4 uA at tt in the CI run of e9c1d34); with the earlier OTA it also moved the model bench's figures (gain_up 104.4 to 259.4 uA and Q(0) -0.55 to +192 fC at tt, commit db11d1e) | function_tt row |
| tests/faults/layout_swapped_gate_wires.patch | the PMOS switch pair's gate wires exchanged in the layout script | LVS of the enndz_core configuration |
| tests/faults/ctrl_count_63.patch | the controller ends a test one cycle early, after 63 periods or pulses | logic_bench row |

Every row of the specification is built and met. The budgets of the plan that are still missed are
listed in signoff/pending, which CI prints. The review of the
plan and the test or run that covers each fault are kept in the Design review document, the design
failures met on the way, with the attempts on the missed budgets, in Design failures, the model in
Real-number model, and the IP's reference manual in the Datasheet (all under doc/).
