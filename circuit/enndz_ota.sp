.subckt enndz_ota VDD VSS INP INN OUT IBIAS

* bias from the current drawn at IBIAS
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtailcopy tailgate IBIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtaildiode tailgate tailgate VSS VSS sg13_lv_nmos w=10u l=2u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* cascode gates
* The long pmos diode holds pcasgate low enough that the fold sources stay out of triode at full drive at
* ss_cold. The nmos diode at L = 5 um follows the cascode threshold and keeps 0.14 to 0.25 V on the sink
* drains over the corners, and a longer one lost the whole circuit's operating point at ss_cold.
xncascopy ncasgate IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xncasdiode ncasgate ncasgate VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpcascopy pcasgate tailgate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpcasdiode pcasgate pcasgate VDD VDD sg13_lv_pmos w=0.5u l=24u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input pair, split for current recycling
* wide devices at L = 1 um run in weak inversion, which keeps the tail near 0.1 V with INP at 0.40 V at
* ss_cold
xtail tail tailgate VSS VSS sg13_lv_nmos w=120u l=2u ng=12 ad=22.8p as=25.8p pd=124.56u ps=145.16u
xinpfold folda INP tail VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xinpmirror mirrorp INP tail VSS sg13_lv_nmos w=48u l=1u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u
xinnfold foldb INN tail VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xinnmirror mirrorn INN tail VSS sg13_lv_nmos w=48u l=1u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u

* recycling loads with local common-mode feedback
* Both loads take their gate from the common node, which 25 kOhm resistors join to the two drains. The
* common mode sees a diode, so the rest current is set by the 1.5 to 1 fold ratio, while the difference
* current of the input pair flows through the resistors. With 50 mV of error it moves each fold gate by
* 0.12 to 0.15 V, which takes a fold source from its 15 to 35 uA at rest to about 190 uA.
xmirrorp mirrorp common VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xmirrorn mirrorn common VDD VDD sg13_lv_pmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
xrp mirrorp common VSS rppd w=0.5e-6 l=50e-6 b=0
xrn mirrorn common VSS rppd w=0.5e-6 l=50e-6 b=0

* class-AB fold sources
xfolda folda mirrorn VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9 ad=7.44p as=7.44p pd=43.72u ps=43.72u
xfoldb foldb mirrorp VDD VDD sg13_lv_pmos w=36u l=0.13u ng=9 ad=7.44p as=7.44p pd=43.72u ps=43.72u

* folded cascodes and output
xpcasa sinkgate pcasgate folda VDD sg13_lv_pmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xpcasb OUT pcasgate foldb VDD sg13_lv_pmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xncasa sinkgate ncasgate sinka VSS sg13_lv_nmos w=32u l=0.25u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xncasb OUT ncasgate sinkb VSS sg13_lv_nmos w=32u l=0.25u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xsinka sinka sinkgate VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
xsinkb sinkb sinkgate VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u

* output capacitors, returned to INP
* The 25 kOhm on each fold gate makes a pole close to the unity-gain frequency. The 0.4 kOhm in series
* with 5.4 pF adds a zero near it, which lifts the margin when sinking from 46 to 66 degrees at tt. Both
* capacitors go to INP and not to VSS, so a step of CPOUT (a forced test into the pad's 1 kOhm) carries
* DUMMY with it at once, and the buffer only has to supply the pump's step of current. To the loop INP is
* a quiet node, so the compensation is the same as to ground.
xrz OUT zero VSS rppd w=4e-6 l=6e-6 b=0
xcout zero INP cap_cmim w=60e-6 l=60e-6
xfeed INP OUT cap_cmim w=37e-6 l=37e-6

.ends enndz_ota
