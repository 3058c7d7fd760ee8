* cascode bias mirror from the 10 uA bench reference

.subckt enndz_bias VDD VSS IREF VBP VBPC VBN VBNC OTA_BIAS

* nmos input, one unit of each pump device
* the cascode gate sits one resistor drop (about 0.2 V at 10 uA) above the source gate, so no extra branch is needed
XRN VBNC VBN VSS rppd w=0.5e-6 l=40e-6 b=0
XNC VBN VBNC ninput VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNS ninput VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* nmos output into the pmos input
XNCP VBPC VBNC npoutput VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNSP npoutput VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* pmos input, one unit of each pump device
XPS pinput VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPC VBP VBPC pinput VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XRP VBP VBPC VSS rppd w=0.5e-6 l=40e-6 b=0

* 10 uA sink for the ota
XNCO OTA_BIAS VBNC notaoutput VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNSO notaoutput VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* reference pin
XRI IREF VBNC VSS rppd w=2e-6 l=2e-6 b=0

.ends enndz_bias
