* test mux: loop transmission gate and pad t-switch

.subckt enndz_mux VDD VSS TEST CPOUT VCTRL PAD DUMMY

* test inverter
xtestn TESTB TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtestp TESTB TEST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loop gate, on in normal mode
* l=0.3u has the lowest on-resistance at 0.55 V and ss_cold (reverse short-channel vth)
* 40u/80u for under 300 ohm over 0.40 to 0.68 V at 1.08 V
xloopn CPOUT TESTB VCTRL VSS sg13_lv_nmos w=40u l=0.3u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xloopp CPOUT TEST VCTRL VDD sg13_lv_pmos w=80u l=0.3u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* pad t-switch, two gates in series, under 1 kohm in all
xpadin CPOUT TEST MIDDLE VSS sg13_lv_nmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xpadip CPOUT TESTB MIDDLE VDD sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xpadon MIDDLE TEST PAD VSS sg13_lv_nmos w=24u l=0.3u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xpadop MIDDLE TESTB PAD VDD sg13_lv_pmos w=48u l=0.3u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* cpout capacitor, on in test mode
* The buffer's output capacitors return to CPOUT, and the 0.74 to 0.95 kOhm of t-switch and pad resistor
* would put a pole near the buffer's crossing. 5 pF (640 ohm at 50 MHz) keeps CPOUT capacitive there.
* The plate sits on the switch drain, so there is no dc path into CPOUT while it is off.
xtestcap CPOUT PLATE cap_cmim w=58e-6 l=58e-6
xtestplate PLATE TEST VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* middle node to dummy while off
* the inner gate then sees only the dummy-to-cpout error, so pad leakage never reaches cpout
xshuntn MIDDLE TESTB DUMMY VSS sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshuntp MIDDLE TEST DUMMY VDD sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends enndz_mux
