.subckt enndz_ota VDD VSS INP INN OUT IBIAS

* bias from the current drawn at IBIAS
xbias IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* tail at 0.85 of the first cut, for the power row
xtailcopy tailgate IBIAS VDD VDD sg13_lv_pmos w=0.85u l=1u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
* long tail and diode reduce the drain-voltage error of the tail copy
xtaildiode tailgate tailgate VSS VSS sg13_lv_nmos w=11u l=2u ng=1 ad=3.74p as=3.74p pd=22.68u ps=22.68u

* cascode gates
* narrow long diodes at about 1.4 uA and 0.9 uA put the nmos cascode gate near 0.6 V and hold the
* fold nodes 0.24 to 0.37 V below VDD over the corners
xncascopy ncasgate IBIAS VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xncasdiode ncasgate ncasgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpcascopy pcasgate tailgate VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xpcasdiode pcasgate pcasgate VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* input pair, split for current recycling
* wide devices at L = 1 um run in weak inversion, which keeps the tail above 90 mV with INP at 0.40 V
* at ss_cold and steers most of the tail within 80 mV of input
xtail tail tailgate VSS VSS sg13_lv_nmos w=156u l=2u ng=13 ad=31.44p as=31.44p pd=173.24u ps=173.24u
xinpfold folda INP tail VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xinpmirror mirrorp INP tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
xinnfold foldb INN tail VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
xinnmirror mirrorn INN tail VSS sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* recycling mirrors, 1 to 5
* Minimum length keeps the mirror poles above the unity-gain frequency. Its drain-voltage error is the
* same on both sides, so it gives little offset, but it raises the copy ratio and the idle current at ff_hot.
xmirrorp mirrorp mirrorpgate VDD VDD sg13_lv_pmos w=3u l=0.15u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmirrorn mirrorn mirrorngate VDD VDD sg13_lv_pmos w=3u l=0.15u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xfolda folda mirrorngate VDD VDD sg13_lv_pmos w=15u l=0.15u ng=5 ad=3.3p as=3.3p pd=20.2u ps=20.2u
xfoldb foldb mirrorpgate VDD VDD sg13_lv_pmos w=15u l=0.15u ng=5 ad=3.3p as=3.3p pd=20.2u ps=20.2u

* diode level shift
* A pmos diode in its own well carries the shift current from each mirror diode drain to its gate, so
* the mirror input keeps its drain voltage with INN well above CPOUT. Its vsg tracks the mirror threshold
* over the corners, and its low impedance needs no bypass capacitor, which leaves no slow tail after a
* long pulse. Without a shift the ss_cold sink collapses near 0.75 V and the pump holds DUMMY high.
xclampp mirrorp mirrorpgate mirrorpgate mirrorp sg13_lv_pmos w=3u l=0.15u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xshiftsinkp mirrorpgate tailgate VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xclampn mirrorn mirrorngate mirrorngate mirrorn sg13_lv_pmos w=3u l=0.15u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xshiftsinkn mirrorngate tailgate VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* folded cascodes and output
* short output devices keep the sink mirror pole high, which costs gain at ff_hot
xpcasa sinkgate pcasgate folda VDD sg13_lv_pmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xpcasb OUT pcasgate foldb VDD sg13_lv_pmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xncasa sinkgate ncasgate sinka VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xncasb OUT ncasgate sinkb VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xsinka sinka sinkgate VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xsinkb sinkb sinkgate VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* output capacitor
* Only 0.5 pF is added to the pump's 2 pF. A larger one makes the buffer too slow to come back within
* the 2 ns gaps of a near-full-period pulse train (slip bench).
xcout OUT VSS cap_cmim w=18e-6 l=18e-6

.ends enndz_ota
