ENNDZ startup bench: pump current and dummy node after a 1 us supply ramp

vsupply vdd 0 pwl(0 0 1u {vdd})
vcore_meter vdd vdd_core 0
vlogic vdd_logic 0 pwl(0 0 1u {vdd})

* controller in reset holds both flip-flops and the clocks are idle
vlow low_src 0 0
xbuf_ref ref_ip low_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip low_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up vdd_logic vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn vdd_logic vdd_logic 0 sg13g2_buf_1
xbuf_fb_sel fb_sel low_src vdd_logic 0 sg13g2_buf_1

* bench reference follows the supply
iref vdd iref pwl(0 0 1u 10u)
riref vdd iref 5meg
ciref iref 0 1p

xcore vdd_core 0 ref_ip fb_ip hold_up hold_dn fb_sel iref cpout dummy ota_bias enndz_core
xota vdd 0 cpout dummy dummy ota_bias enndz_ota
cwire_cpout cpout 0 30f
cwire_dummy dummy 0 30f

* loop filter node, charged as the supply comes up
vhold cpout 0 pwl(0 0 1u 0.55)

* a step limit of 5 ns reads the settling time within 0.4 ns of a run ten times tighter
.tran 1n 3.5u 0 5n
.control
run
set filetype=binary
write startup.raw v(vdd) i(vcore_meter) v(dummy) v(cpout)
.endc
.end
