.subckt enndz_ota VDD VSS INP INN OUT IBIAS

* bias from the current drawn at IBIAS
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xtailcopy tailgate IBIAS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtaildiode tailgate tailgate VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* narrow long diode puts the cascode gate about 0.6 V up, so the sink keeps its drain near 0.25 V
xcascodecopy cascodegate IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcascodediode cascodegate cascodegate VSS VSS sg13_lv_nmos w=0.4u l=6u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* input pair and tail
* wide pair at L = 1 um keeps the tail above 80 mV with INP at 0.40 V in ss at 1.08 V
xtail tail tailgate VSS VSS sg13_lv_nmos w=52u l=0.5u ng=13 ad=10.48p as=10.48p pd=61.24u ps=61.24u
xinputp drainp INP tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xinputn drainn INN tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* loads with resistive common-mode feedback
* only the difference current flows in the resistors, so the drains swing far and drive the output devices well past their idle current
xloadp drainp common VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xloadn drainn common VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xfastp drainp splitp VSS rppd w=0.5e-6 l=30e-6 b=0
xslowp splitp common VSS rppd w=0.5e-6 l=180e-6 b=0
xbypassp splitp common cap_cmim w=36.5e-6 l=36.5e-6
xfastn drainn splitn VSS rppd w=0.5e-6 l=30e-6 b=0
xslown splitn common VSS rppd w=0.5e-6 l=180e-6 b=0
xbypassn splitn common cap_cmim w=36.5e-6 l=36.5e-6

* sink drive
* cascode mirror holds the diode drain at the sink drain voltage to avoid a dibl offset
xsinkdrive sinkgate drainn VDD VDD sg13_lv_pmos w=1.34u l=0.25u ng=1 ad=0.4556p as=0.4556p pd=3.36u ps=3.36u
xsinkcascode sinkgate cascodegate sinkmirror VSS sg13_lv_nmos w=8u l=0.25u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xsinkdiode sinkmirror sinkgate VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* class-ab output branch
* the sink path is scaled to 2/3 of the source ratio, which centres OUT - INP at 0.55 V at every corner
xsource OUT drainp VDD VDD sg13_lv_pmos w=6u l=0.25u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xoutcascode OUT cascodegate outmirror VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xsink outmirror sinkgate VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

.ends enndz_ota
