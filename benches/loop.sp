ENNDZ loop bench: charge per cycle into the loop filter at +-100 ps
.include circuit/enndz.sp
.include benches/stimuli/loop.inc

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* kit buffers between the sources and the ip
xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_up_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_dn_src vdd_logic 0 sg13g2_buf_1
xbuf_fb_sel fb_sel fb_sel_src vdd_logic 0 sg13g2_buf_1
vtest test_src 0 0
xbuf_test test test_src vdd_logic 0 sg13g2_buf_1

* reference current, 5 Mohm and 1 pF of source impedance
iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p

* the ip as enndz joins it, with a meter between the mux and the filter node; the vco load sits on the
* metered side, so the charge read is all that the mux passes into VCTRL
xcore vdd 0 ref_ip fb_ip hold_up hold_dn fb_sel iref cpout dummy ota_bias enndz_core
xoutput vdd 0 cpout dummy ota_bias vctrl_mux pad test enndz_output
vctrl_meter vctrl_mux vctrl 0
xfilter vctrl 0 enndz_filter
cvco vctrl 0 0.5p
vpad pad 0 0

* With the class-AB OTA no operating-point method converged at ss_cold, and the transient fallback drops
* the initial conditions, so the filter started near 0 V. A 1 TOhm shunt on every node (0.55 pA, about
* 1e-20 C in a window) lets gmin stepping converge.
.options rshunt=1e12
.ic v(vctrl)=0.55 v(xfilter.zero)=0.55
* kpd within 0.12 uA of the same deck ten times tighter, where gear read it 3.5 uA high at
* ss_cold
.options method=trap chgtol=1e-16
.tran 50p {stop_time} 0 0.5n
.control
run
set filetype=binary
write loop.raw v(ref_ip) i(vctrl_meter)
.endc
.end
