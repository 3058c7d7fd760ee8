ENNDZ core bench: charge per cycle of the drawn core at +-100 ps, output held at 0.55 V
* the configuration of the core lists the core alone, so the other blocks come from their schematics here
.include circuit/enndz.sp
.include circuit/enndz_ota.sp
.include circuit/enndz_mux.sp
.include benches/stimuli/core.inc

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_up_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_dn_src vdd_logic 0 sg13g2_buf_1
xbuf_fb_sel fb_sel fb_sel_src vdd_logic 0 sg13g2_buf_1
vtest test_src 0 0
xbuf_test test test_src vdd_logic 0 sg13g2_buf_1

iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p

xcore vdd 0 ref_ip fb_ip hold_up hold_dn fb_sel iref cpout dummy ota_bias enndz_core
* the pump's next stage is the loop gate, so the output is held behind the mux
xoutput vdd 0 cpout dummy ota_bias vctrl pad test enndz_output
vpad pad 0 0

vcp_meter vctrl vctrl_hold 0
vhold vctrl_hold 0 0.55

* the first newton pass of the operating point stalls at ss_cold in the input buffers, and gmin
* stepping alone converges
.options noopiter
* the deadzone bench's settings, so the two read the same gain
.options method=trap reltol=5e-5 chgtol=1e-16
.tran 50p {stop_time} 0 0.5n
.control
run
set filetype=binary
write core.raw v(ref_ip) i(vcp_meter)
.endc
.end
