ENNDZ testmode bench: pad current against in-loop current, forced up and forced down
.include circuit/enndz.sp
.include benches/stimuli/testmode.inc

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vvddio vddio 0 {vddio}

xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_up_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_dn_src vdd_logic 0 sg13g2_buf_1
xbuf_fb_sel fb_sel fb_sel_src vdd_logic 0 sg13g2_buf_1
xbuf_test test test_src vdd_logic 0 sg13g2_buf_1

iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p

xdut vdd 0 0 ref_ip fb_ip iref vctrl pad test hold_up hold_dn fb_sel enndz
vctrl_meter vctrl vctrl_hold 0
vvctrl vctrl_hold 0 0.55

* tester holds the pad at 0.55 V through the kit's analog pad
xpad 0 vdd 0 vddio pad_ext pad sg13g2_IOPadAnalog
* the pad's resistors tie their bulk to the kit's global substrate node
.global sub!
vsubstrate sub! 0 0
vpad_meter pad_ext pad_hold 0
vpad pad_hold 0 0.55

.tran 100p {stop_time}
.control
run
set filetype=binary
write testmode.raw i(vctrl_meter) i(vpad_meter) v(xdut.dummy) v(xdut.cpout)
.endc
.end
