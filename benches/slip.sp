ENNDZ slip bench: the slip edge placed at the reset release measured at this corner
.include circuit/enndz.sp

.param fb_offset=-0.01
.param period=25n
.param calibrate=1
.param fb_start=0
.param fb_period={calibrate ? period : period/(1+fb_offset)}

vsupply vdd 0 {vdd}
voffset offset_level 0 {fb_offset}
vlogic vdd_logic 0 {vdd}

* the first REF edge comes late enough that a leading FB edge still follows the hold release
vref ref_src 0 pulse(0 {vdd} 45n 50p 50p {period/2-50p} {period})
vfb fb_src 0 pulse(0 {vdd} {45n+fb_start} 50p 50p {fb_period/2-50p} {fb_period})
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

* reltol 1e-3 and a 0.5 ns step limit on the slip run give the cycle counts of a rerun ten times tighter
* at tt and ss_cold, 1.32 V included
.options reltol=1e-3

.control
* in-phase edges first: time from the REF edge at the ip to the release of the pfd reset
tran 20p 60n
let half = v(vdd)[0] / 2
meas tran ref_at when v(ref_ip)=half rise=1
meas tran release_at when v(xcore.xpfd.reset_any)=half fall=last
let release = release_at - ref_at
let release_ps = release * 1e12
echo "release_ps = $&release_ps"

* slip after six cycles, its edge that long after the opposite one
let offset = v(offset_level)[0]
let step_slow = 25n / 0.99 - 25n
let step_fast = 25n - 25n / 1.01
if offset < 0
  let start = 25n - release - 6 * step_slow
else
  let start = -(25n - release - 7 * step_fast)
end
set start_value = $&start
alterparam calibrate = 0
alterparam fb_start = $start_value
reset
tran 50p 360n 0 0.5n
set filetype=binary
write slip.raw v(ref_ip) v(fb_ip) i(vcp_meter) v(dummy) v(cpout)
.endc
.end
