ENNDZ deadzone bench: charge per cycle against phase error, output held at 0.55 V
.include circuit/enndz.sp
.include benches/stimuli/deadzone.inc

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

* Against the same deck ten times tighter every window's charge moves by at most 0.031 fC (0.008 fC at
* 2 ps), where gear at reltol=1e-5 moved it by up to 0.12 fC at ss_cold. The step limit keeps the quiet
* part of each window from setting the time points.
.options method=trap reltol=5e-5 chgtol=1e-16
.tran 50p {stop_time} 0 0.5n
.control
run

* switch gates and switch nodes under short names, which extraction does not change
let up = v(xcore.up)
let upb = v(xcore.upb)
let dn = v(xcore.dn)
let dnb = v(xcore.dnb)
let pswitch = v(xcore.xcp.pswitch)
let nswitch = v(xcore.xcp.nswitch)
set filetype=binary
write deadzone.raw v(ref_ip) i(vcp_meter) v(dummy) v(cpout) up upb dn dnb pswitch nswitch
.endc
.end
