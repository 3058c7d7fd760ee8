# ENNDZ

ENNDZ is the phase-frequency detector and charge pump of a 2.4 GHz integer-N synthesizer (40 MHz
reference, divide by 60) on IHP SG13G2, built from sg13_lv MOS at 1.2 V. It turns the time between the
reference (REF) and the divided VCO clock (FB) into charge on the loop filter, and it keeps that charge
proportional to the phase error down to 10 ps. The pump sources never turn off: a pulse only steers
100 uA between the output and a dummy node that an OTA holds at the output voltage. The reset of the
PFD is taken from the switch gates, after the drivers, so a reset can never end before both switch
pairs are fully on, and a keeper per side holds an edge that arrives while its flip-flop is still
busy, so a cycle slip never gives a cycle of the wrong sign.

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
daf2464, and every figure that the CI run of commit e9c1d34 also gave is equal there to its printed
digit. Every bench that holds the core simulated enndz_core from its extracted netlist (capacitance
only, Magic's extraction of build/gds/enndz_core.gds), and the OTA, filter, mux and kit cells from their
schematics. signoff's table for signoff/enndz.toml labels these rows "met on the schematic", although
the netlists that it simulated hold the extracted core. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, slow passives) and ff_hot (1.32 V, 85 C, fast passives), and where a bench runs twice at a corner
(feedback 1 percent slow / fast) both values are given. The run printed SIGNOFF PASS for both
signoff/enndz.toml and signoff/enndz_core.toml, every row met and every planted fault caught.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, kpd | 90 to 110 uA | 101.7 | | |
| function, kpd | 80 to 120 uA | 101.7 | 104.2 | 103.4 |
| function_ss_high_supply (own row), kpd at 1.32 V | 80 to 120 uA | | 100.8 | |
| deadzone_up | 0.75 to 1.25 | 0.977 | 1.065 | 0.959 |
| deadzone_dn | 0.75 to 1.25 | 0.941 | 0.946 | 0.971 |
| deadzone_up_mismatch | 0.75 to 1.25 | 40 samples, 0.936 to 1.012 | | |
| deadzone_dn_mismatch | 0.75 to 1.25 | 40 samples, 0.927 to 1.014 | | |
| offset | -20 to 20 ps | 5.3 | 0.4 | -8.1 |
| gain_balance (own row) | -5 to 5 % | 1.38 | 2.40 | 2.40 |
| mismatch, mean + 3 sigma at 1.08 V | at most 6 % | 3.33 (40 samples) | | |
| mismatch_corners (own row), nominal devices at 1.08 V | at most 2 % | 1.27 | 1.66 | 1.58 |
| ripple | at most 3 mV | 0.14 | 0.12 | 0.17 |
| ripple_kick (own row), the plan's budget for the switch kicks | at most 1 mV | 0.14 | 0.12 | 0.17 |
| frequency | 120 of 120 cycles | 120 / 120 | 120 / 120 | 120 / 120 |
| slip_release (own row) | 12 of 12 cycles | 12 / 12 | 12 / 12 | 12 / 12 |
| slip_ss_high_supply (own row), FB 1 percent fast at 1.32 V | 12 of 12 cycles | | 12 | |
| dummy_tracking_frequency (own row), peak DUMMY minus CPOUT | at most 50 mV | 35.5 / 35.3 | 37.3 / 37.6 | 37.2 / 35.5 |
| testmode, test inputs from the controller | -3 to 3 % | -0.25 | -0.11 | -0.28 |
| dummy_tracking_testmode (own row), peak DUMMY minus CPOUT | at most 50 mV | 41.8 | 46.6 | 41.2 |
| power | at most 500 uW | 347.0 | | |
| ota_stability | at least 60 deg | 66.0 | 64.9 | 66.3 |
| ota_range (own row), CPOUT at 0.40 and 0.68 V | at least 60 deg | 66.5 | 66.4 | 66.3 |
| startup | at most 2 us | 0.25 | 0.07 | 0.31 |
| model, model against transistors at +50 ps | -10 to 10 % | -3.06 | -2.28 | -2.76 |
| logic_bench, failed checks of the controller bench | 0 | 0 of 119 | | |
| logic_reset, unknown outputs after reset (RTL and kit-mapped netlist) | 0 | 0 of 376 samples | | |
| route, violations of the routed controller | 0 | 0 | | |
| slack, worst of setup and hold at the slow and fast corners, 5 % derate | at least 0 ns | 0.097 | | |
| core_function, kpd of the core alone (enndz_core configuration, extracted) | 80 to 120 uA | 101.9 | 101.3 | 105.5 |
| deadzone_2ps_up (stretch) | 0.75 to 1.25 | 0.941 | 1.094 | 0.932 |
| deadzone_2ps_dn (stretch) | 0.75 to 1.25 | 0.929 | 0.894 | 0.967 |
| deadzone_1v0_up (stretch) | 0.75 to 1.25 | 0.983 | 1.065 | 0.960 |
| deadzone_1v0_dn (stretch) | 0.75 to 1.25 | 0.958 | 1.018 | 0.960 |

The model row compares the real-number model, with parameters from block simulations of the extracted
core at the same corner, against a transistor run. logic_bench and logic_reset run the controller and
the model in Icarus, and route and slack come from the controller's run through the stock OpenROAD
flow; these four are judged once, at tt. The PFD state is set by a reset at the start of every bench.
The datasheet (doc/datasheet.rst) gives every row with its condition and the curves of the main figures.

The loop, core and deadzone benches read the pump's gain by the same definition, kpd = (Q(+100 ps) -
Q(-100 ps)) / 200 ps, at tt: 101.7 uA into VCTRL with the filter and the VCO load (loop), 101.9 uA
with VCTRL held behind the mux (core) and 101.2 uA in the deadzone bench, whose UP and DN gains over
50 to 200 ps are 101.0 and 99.6 uA. The three agree within 0.7 percent. The loop bench holds
each phase for four windows and reads the last. In its run at tt the four +100 ps windows read 9.16, 9.62, 9.63, 9.74
fC and the four -100 ps windows -9.50, -10.32, -10.50, -10.59 fC, so the last window still moves by about 0.1 fC (0.5
percent) as the filter's 10 pF shunt hands its charge on to the 100 pF through 8 kOhm.

The OTA (ota_loop bench, pump and bias schematics as its load) draws 95 uA at tt (71 at
ss_cold, 119 at ff_hot). With DUMMY 50 mV from CPOUT it sources at least 165 uA and sinks at
least 173 uA over CPOUT from 0.40 to 0.68 V at every corner, against pump currents of 101 to 106 uA,
and 404 (source) and 400 (sink) uA at 20 uA of bias at tt (signoff sim of the same bench at e9c1d34
with the bias raised), so the drive scales with the bias. Its DC loop gain is 49.3
to 64.9 dB. In the frequency bench DUMMY returns to within 3 mV of CPOUT 2.0 to 2.5 ns
after its peak where the run leaves a gap to return in, and leaving a test moves VCTRL by -3.6 to -3.1 mV in the testmode bench.

The deadzone bench also prints the plan's budgets at the switches. On the extracted core, with VCTRL held
behind the mux:

| budget | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PMOS / NMOS switch-node excursion, zero phase | 50 mV | 53 / 54 | 88 / 82 | 50 / 44 |
| switch-gate edge, 10 to 90 percent | 30 ps | 53 | 71 | 46 |
| overlap at the switch gates | at most 350 ps at ss_cold | 357 | 574 | 246 |
| UP against DN pulse end over 2 to 200 ps | 5 ps | 6.0 | 3.3 | 9.8 |
| UP against DN path skew | 5 ps | 0.2 | 5.9 | -2.0 |
| UP / DN gain | within 5 % of each other | 101.0 / 99.6 uA | 99.4 / 97.0 uA | 105.7 / 103.2 uA |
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

The test inputs are low in normal operation. Forced UP is HOLD_DN alone, forced DN is HOLD_UP with
FB_SEL, and overlapped pulses are FB_SEL alone. A test is entered and left with both holds asserted
around the change of TEST, and the holds are released on a falling REF edge.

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

Each bench's CPU time is read from its ngspice processes (their user and system time, sampled from
/proc every second while they run) in two CI runs on clean clones, each on the machine of its session
with the runs sharing eight cores: that of commit e9c1d34 and that of commit daf2464, on a faster
machine. CPU is counted in units of one deadzone run at tt in the same CI run, which took 266 s in the
first and 115 s in the second. The model bench's three decks are counted as its runs.

| bench | CPU seconds a run at tt, e9c1d34 | runs in CI | units in CI | CPU seconds a run at tt, daf2464 | runs in CI | units in CI |
|---|---|---|---|---|---|---|
| deadzone | 266 | 46 | 44.0 | 115 | 46 | 44.9 |
| frequency | 1074 and 1045 | 6 | 24.6 | 513 and 510 | 6 | 26.7 |
| mismatch | 52 | 43 | 6.6 | 20 | 43 | 7.2 |
| slip | 206 and 181 | 6 | 4.2 | 78 and 86 | 7 | 5.1 |
| testmode | 293 | 3 | 3.3 | 142 | 3 | 3.8 |
| model | 62 and 44 and 165 | 9 | 3.2 | 32 and 22 and 84 | 9 | 3.8 |
| loop | 119 | 4 | 1.6 | 48 | 4 | 1.7 |
| core | 98 | 3 | 1.1 | 42 | 3 | 1.1 |
| ripple | 91 | 3 | 1.0 | 45 | 3 | 1.2 |
| ripple (planted faults) |  | 3 | 0.8 | 44 | 3 | 1.2 |
| startup | 29 | 3 | 0.3 | 15 | 3 | 0.4 |
| loop (planted faults) |  | 1 | 0.3 | 43 | 1 | 0.4 |
| ota_loop | 12 | 3 | 0.2 | 7 | 3 | 0.3 |

In the CI run of commit e9c1d34 the ngspice runs took 91.3 units in all, and the whole run (user and
system time of `bash .ci/run`) 24625 s of CPU, or 92.6 units, in 66 minutes of wall time. A few other
simulations shared the machine during part of that run. In the CI run of commit daf2464, with the machine
to itself, the ngspice runs took 97.6 units and the whole run 11453 s, or 99.5 units, in 26 minutes 22
seconds of wall time. Its seventh slip run is the row slip_ss_high_supply (0.8 units). Against the first
run the deadzone runs took 2 percent more units, the frequency and mismatch runs 9 percent more, the
testmode and model runs 15 and 19 percent more, and the short benches up to 45 percent more, although
the decks are unchanged apart from the frequency and slip benches' shunt, which changed neither bench's
CPU by more than 2 percent in runs made side by side. The speed of one deadzone run against the other
benches moves from machine to machine, so two CI runs on different machines compare to within about 10
percent. Both runs are over the 84 units of the CI run of the drawn core before the third review's
repairs, by 10.2 and 18 percent, against the 10 percent that those repairs were allowed to add. Single
runs before and after those repairs on the machine of the first run (signoff sim at tt, alongside other
runs) took 262 and 268 s for the deadzone bench (the mux adds 2 percent), 79
and 108 s for the loop bench (four windows a phase), 75 and 75 s for the core bench (reltol 1e-5 and one
window a phase in place of 1e-4 and two), 1095 and 1136 s for the frequency bench and 155 and 175 s for
the slip bench. The new rows add three nominal mismatch runs and the ota_loop bench's points at 0.40 and
0.68 V, and the planted OTA fault now reruns the loop bench at tt alone, which saves two loop runs. A
faster mismatch ramp (100 ns in place of 200 ns) would have saved about 40 percent of that bench, but it
read 1.34 to 1.52 percent where the 200 ns ramp reads 0.59 to 0.61 percent with nominal devices, so it
was dropped. The time of the same runs varies by up to 20 percent from one CI run to the next.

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

Every row of the specification is built and met. The budgets of the plan that are still missed, and the
deadzone deck's accuracy at ss_cold, are listed in signoff/pending, which CI prints. The review of the
plan and the test or run that covers each fault are kept in the Design review document, the design
failures met on the way, with the attempts on the missed budgets, in Design failures, the model in
Real-number model, and the IP's reference manual in the Datasheet (all under doc/).
