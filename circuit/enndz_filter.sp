* loop filter: 8 kohm in series with 100 pF, shunted by 10 pF

.subckt enndz_filter VCTRL VSSF

* zero resistor, 2 um wide rppd for low mismatch and current density
xzero VCTRL ZERO VSSF rppd w=2e-6 l=61.6e-6 b=0

* integrating capacitor, 16 units of 6.25 pF for a square array
xint1 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint2 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint3 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint4 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint5 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint6 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint7 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint8 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint9 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint10 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint11 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint12 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint13 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint14 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint15 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6
xint16 ZERO VSSF cap_cmim w=64.5e-6 l=64.5e-6

* ripple shunt, two units of 5 pF
xshunt1 VCTRL VSSF cap_cmim w=57.7e-6 l=57.7e-6
xshunt2 VCTRL VSSF cap_cmim w=57.7e-6 l=57.7e-6

.ends enndz_filter
