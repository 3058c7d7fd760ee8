ENNDZ mismatch bench: up and down currents in forced states along an output ramp
.include circuit/enndz.sp
.include benches/stimuli/mismatch.inc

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

* trapezoidal steps of at most 0.3 ns read worst_pct within 0.005 points of a rerun ten times tighter, at tt,
* ss_cold and in samples
.options method=trap
.tran 200p {stop_time} 0 0.3n
.control
run
set filetype=binary
write mismatch.raw v(vctrl) i(vcp_meter)
.endc
.end
