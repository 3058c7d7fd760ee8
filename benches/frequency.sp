ENNDZ frequency bench: net charge sign over 120 cycles with the feedback 1 percent off
.include circuit/enndz.sp

.param fb_offset=-0.01
.param period=25n
.param fb_period={period/(1+fb_offset)}
* the slip then puts an edge 100 ps after the opposite one
.param fb_start={fb_offset < 0 ? 152.5p : -150p}

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

vref ref_src 0 pulse(0 {vdd} 20n 50p 50p {period/2-50p} {period})
vfb fb_src 0 pulse(0 {vdd} {20n+fb_start} 50p 50p {fb_period/2-50p} {fb_period})
vhold_src hold_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_src vdd_logic 0 sg13g2_buf_1
vfb_sel fb_sel_src 0 0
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

* no operating-point method converged at ss, 1.32 V and -40 C until every node got a 1 TOhm shunt
* (0.55 pA at the output)
.options rshunt=1e12

* reltol 5e-4 and a 0.5 ns step limit keep every cycle count and the DUMMY peak within 0.3 mV of a rerun
* ten times tighter at tt and ss_cold
.options reltol=5e-4
.tran 100p 3.04u 0 0.5n
.control
run
set filetype=binary
write frequency.raw v(ref_ip) v(fb_ip) i(vcp_meter) v(dummy) v(cpout)
.endc
.end
