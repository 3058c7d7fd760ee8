.subckt enndz_cp VDD VSS UP UPB DN DNB CPOUT DUMMY VBP VBPC VBN VBNC

* pmos source, ten units of 10 uA
* each unit is its own instance so that it draws its own mismatch, and the bias mirror holds one unit
* of each kind, whose areas keep the random up and down error below 1 percent
XPS0 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS1 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS2 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS3 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS4 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS5 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS6 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS7 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS8 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
XPS9 psource VBP VDD VDD sg13_lv_pmos w=40u l=1.5u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* pmos cascode
* narrow units keep the capacitance on pswitch low, which shortens the current tail after each edge.
XPC0 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC1 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC2 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC3 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC4 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC5 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC6 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC7 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC8 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XPC9 pswitch VBPC psource VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* pmos switch pair
* 18 um rather than 26 um, because the gate kicks and channel charge that it leaves on pswitch drain into
* CPOUT after each UP edge and set the offset at ff_hot
XPOUT CPOUT UPB pswitch VDD sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
XPDUM DUMMY UP pswitch VDD sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u

* nmos switch pair
XNOUT CPOUT DN nswitch VSS sg13_lv_nmos w=13u l=0.13u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u
XNDUM DUMMY DNB nswitch VSS sg13_lv_nmos w=13u l=0.13u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u

* nmos cascode
XNC0 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC1 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC2 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC3 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC4 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC5 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC6 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC7 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC8 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XNC9 nswitch VBNC nsource VSS sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* nmos source, ten units of 10 uA
* the units run at 5 uA per square to hold VBN well above their drain voltage at ff_hot, where the
* long-channel threshold is near zero and the bias input cascode would otherwise leave saturation
XNS0 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS1 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS2 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS3 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS4 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS5 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS6 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS7 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS8 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XNS9 nsource VBN VSS VSS sg13_lv_nmos w=12u l=6u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* dummy node decoupling
XCDUM DUMMY VSS cap_cmim w=36.5e-6 l=36.5e-6

.ends enndz_cp
