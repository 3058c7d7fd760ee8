* whole circuit: core, dummy-node buffer, test mux and loop filter

.subckt enndz VDD VSS VSSF REF FB IREF VCTRL PAD TEST HOLD_UP HOLD_DN FB_SEL
xcore VDD VSS REF FB HOLD_UP HOLD_DN FB_SEL IREF CPOUT DUMMY OTA_BIAS enndz_core
xoutput VDD VSS CPOUT DUMMY OTA_BIAS VCTRL PAD TEST enndz_output
xfilter VCTRL VSSF enndz_filter
.ends enndz

* the blocks between the core and the filter node, kept apart so that a bench can hold or meter VCTRL
.subckt enndz_output VDD VSS CPOUT DUMMY OTA_BIAS VCTRL PAD TEST

xota VDD VSS CPOUT DUMMY DUMMY OTA_BIAS enndz_ota
xmux VDD VSS TEST CPOUT VCTRL PAD DUMMY enndz_mux

* estimated wire loads between the core and the schematic blocks
cwire_cpout CPOUT VSS 30f
cwire_dummy DUMMY VSS 30f
cwire_vctrl VCTRL VSS 40f
cwire_pad PAD VSS 60f
cwire_ota_bias OTA_BIAS VSS 20f

.ends enndz_output
