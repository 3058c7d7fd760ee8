* whole circuit: core, dummy-node buffer, loop filter and test mux

.subckt enndz VDD VSS VSSF REF FB IREF VCTRL PAD TEST HOLD_UP HOLD_DN FB_SEL

xcore VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL IREF CPOUT DUMMY OTA_BIAS enndz_core
xota VDD VSS CPOUT DUMMY DUMMY OTA_BIAS enndz_ota
xfilter VCTRL VSSF enndz_filter
xmux VDD VSS TEST CPOUT VCTRL PAD DUMMY enndz_mux

* estimated wire loads between the core and the schematic blocks
cwire_cpout CPOUT VSS 30f
cwire_dummy DUMMY VSS 30f
cwire_vctrl VCTRL VSS 40f
cwire_pad PAD VSS 60f
cwire_ota_bias OTA_BIAS VSS 20f

.ends enndz
