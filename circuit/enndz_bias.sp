* cascode bias mirror from the 10 uA bench reference

.subckt enndz_bias VDD VSS IREF VBP VBPC VBN VBNC OTA_BIAS

* nmos input, one unit of each pump device
* the cascode gate sits one resistor drop (about 0.2 V at 10 uA) above the source gate, so no extra branch is needed
XRN VBNC VBN VSS rppd w=0.5e-6 l=40e-6 b=0
* halves on either side of the cell's axis, so a linear gradient along the row cancels in the ratio
* to the pump units
XNC_a VBN VBNC ninput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNC_b VBN VBNC ninput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNS_a ninput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNS_b ninput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* nmos output into the pmos input
* halved in the same way, because this unit sets the UP current
XNCP_a VBPC VBNC npoutput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNCP_b VBPC VBNC npoutput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNSP_a npoutput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNSP_b npoutput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* pmos input, one unit of each pump device
XPS pinput VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPC VBP VBPC pinput VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRP VBP VBPC VSS rppd w=0.5e-6 l=40e-6 b=0

* 10 uA sink for the ota
* halved too, so the pump units on either side of the centre group stay symmetric
XNCO_a OTA_BIAS VBNC notaoutput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNCO_b OTA_BIAS VBNC notaoutput VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XNSO_a notaoutput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNSO_b notaoutput VBN VSS VSS sg13_lv_nmos w=6u l=6u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* reference pin
XRI IREF VBNC VSS rppd w=2e-6 l=2e-6 b=0

.ends enndz_bias
