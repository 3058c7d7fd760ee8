ENNDZ ripple bench: filter node ripple and supply power with the inputs in phase
.include circuit/enndz.sp

.param period=25n
vsupply vdd 0 {vdd}
vdd_meter vdd vdd_ip 0
vlogic vdd_logic 0 {vdd}

vref ref_src 0 pulse(0 {vdd} 20n 50p 50p {period/2-50p} {period})
vfb fb_src 0 pulse(0 {vdd} 20n 50p 50p {period/2-50p} {period})
vhold_src hold_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4
xbuf_hold_up hold_up hold_src vdd_logic 0 sg13g2_buf_1
xbuf_hold_dn hold_dn hold_src vdd_logic 0 sg13g2_buf_1
vlow low_src 0 0
xbuf_fb_sel fb_sel low_src vdd_logic 0 sg13g2_buf_1
xbuf_test test low_src vdd_logic 0 sg13g2_buf_1

* reference current drawn from the metered supply, so power includes it
iref vdd_ip iref 10u
riref vdd_ip iref 5meg
ciref iref 0 1p

xdut vdd_ip 0 0 ref_ip fb_ip iref vctrl pad test hold_up hold_dn fb_sel enndz
cvco vctrl 0 0.5p

* pad at vss through the kit's analog pad
xpad 0 vdd 0 vddio pad_ext pad sg13g2_IOPadAnalog
* the pad's resistors tie their bulk to the kit's global substrate node
.global sub!
vsubstrate sub! 0 0
vvddio vddio 0 {vddio}
vpad pad_ext 0 0

* the first newton pass of the whole circuit's operating point stalls at ss, 1.32 V and -40 C, and
* gmin stepping alone converges
.options noopiter
.ic v(vctrl)=0.55 v(xdut.xfilter.zero)=0.55
* with a step limit of 0.5 ns the ripple reads within 0.01 mV and the power within 0.1 percent of a run
* ten times tighter
.tran 100p 310n 0 0.5n
.control
run
set filetype=binary
write ripple.raw v(ref_ip) v(vctrl) i(vdd_meter) v(vdd)
.endc
.end
