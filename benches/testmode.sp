ENNDZ testmode bench: pad current against in-loop current, test inputs from the controller
.include circuit/enndz.sp

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vvddio vddio 0 {vddio}

* reference and feedback in phase
vref ref_src 0 pulse(0 {vdd} 20n 50p 50p 12.45n 25n)
vfb fb_src 0 pulse(0 {vdd} 20n 50p 50p 12.45n 25n)
xbuf_ref ref_ip ref_src vdd_logic 0 sg13g2_buf_4
xbuf_fb fb_ip fb_src vdd_logic 0 sg13g2_buf_4

* test controller in Icarus
* the controller is compiled with CYCLES = 8 (benches/enndz_ctrl_cosim.sv), so each forced state lasts 8
* reference periods instead of 64 and the bench stays within its CI time; the 64-cycle count is left to the
* controller's own bench
* the tests start at REF edges 1, 15, 29 and 43 (benches/testmode_inputs.txt), 14 periods apart, which is
* one test with its entry and exit
* XSPICE bridges default to 1 ns of delay, so each gets its own: 1 ps from REF, 100 ps at the controller
* outputs and 50 ps edges into the buffers
aref_bridge [ref_ip] [ref_clk] ref_bridge
.model ref_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* rst_n starts high and falls at 0.1 ns, because Icarus misses a reset that is already low at time zero;
* d_cosim holds every output low through the operating point in any case
atester [rst_n start mode2 mode1 mode0] tester
.model tester d_source input_file="$ROOT/benches/testmode_inputs.txt"
actrl [ref_clk rst_n start mode2 mode1 mode0] [test_d hold_up_d hold_dn_d fb_sel_d busy] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/enndz_ctrl_cosim.vvp"] delay=100p
apins [test_d hold_up_d hold_dn_d fb_sel_d] [test_src hold_up_src hold_dn_src fb_sel_src] pin_bridge
.model pin_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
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

* the first newton pass of the whole circuit's operating point stalls at ss, 1.32 V and -40 C, and
* gmin stepping alone converges
.options noopiter
* trapezoidal steps of at most 0.2 ns hold error_pct within 1e-5 points and dummy_peak_mv within 0.006 mV of
* a rerun ten times tighter
.options method=trap
.tran 100p 1557.5n 0 0.2n
.control
* a missing controller file would leave ngspice waiting for Icarus, so stop here instead
if `test -s $ROOT/build/cosim/enndz_ctrl_cosim.vvp && echo 1 || echo 0` = 0
  echo "error: build/cosim/enndz_ctrl_cosim.vvp is missing, make cosim builds it"
  quit 1
end
* ngspice lowers trtol to 1 in any deck with XSPICE devices, which doubles the run time, so the default
* of 7 is kept
set xtrtol=7
run
set filetype=binary
write testmode.raw i(vctrl_meter) i(vpad_meter) v(xdut.dummy) v(xdut.cpout) v(test) v(hold_up) v(hold_dn) v(fb_sel)
.endc
.end
