ENNDZ loop bench: charge per cycle into the loop filter at +-100 ps
.include circuit/enndz.sp
.include benches/stimuli/loop.inc

vsupply vdd 0 {vdd}
vdd_meter vdd vdd_ip 0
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
iref vdd_ip iref 10u
riref vdd_ip iref 5meg
ciref iref 0 1p

xdut vdd_ip 0 vssf ref_ip fb_ip iref vctrl pad test hold_up hold_dn fb_sel enndz
vssf_meter vssf 0 0
cvco vctrl 0 0.5p
vpad pad 0 0

.ic v(vctrl)=0.55 v(xdut.xfilter.zero)=0.55
.tran 50p {stop_time}
.control
run
set filetype=binary
write loop.raw v(ref_ip) i(vssf_meter)
.endc
.end
