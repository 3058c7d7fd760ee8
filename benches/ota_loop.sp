ENNDZ ota_loop bench: phase margin of the dummy-node buffer with the pump as its load
* the pump and bias are drawn inside the core, so the load here is their schematic
.include circuit/enndz_bias.sp
.include circuit/enndz_cp.sp

vsupply vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc ota_bias enndz_bias

* pump with static switch gates, output held at 0.55 V
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb cpout dummy vbp vbpc vbn vbnc enndz_cp
vhold cpout 0 0.55
cwire_dummy dummy 0 30f

* loop closed at dc through a zero-volt source
* A large inductor broke the loop before, but with the OTA near its drive limit the operating point then
* fell back to a transient start that the inductor never settles. A voltage and a current injection at the
* same point give the loop gain with the loop closed (Tian's method).
vota_meter vdd vdd_ota 0
xota vdd_ota 0 cpout inn dummy ota_bias enndz_ota
vinject inn dummy dc 0 ac 0
iinject 0 dummy dc 0 ac 0

.control
op
let supply = v(vdd)
set supply_volts = $&supply
let ota_current = i(vota_meter) * 1e6
echo "ota_quiescent_ua = $&ota_current"

* idle: both sources into dummy, no load on the ota
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 10g
set voltage_run = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10g
let input_voltage = {$voltage_run}.v(inn)
let loop_gain = (1 - input_voltage + i(vinject))/(input_voltage - i(vinject))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac ugf_idle when gain_db=0 fall=1
meas ac phase_idle find phase_deg at=ugf_idle
meas ac dc_gain_db find gain_db at=1e3
let pm_idle = 180 + phase_idle
set pm_idle_value = $&pm_idle

* up on: the ota sources the down current
alter vup dc=$supply_volts
alter vupb dc=0
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 10g
set voltage_run = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10g
let input_voltage = {$voltage_run}.v(inn)
let loop_gain = (1 - input_voltage + i(vinject))/(input_voltage - i(vinject))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac ugf_source when gain_db=0 fall=1
meas ac phase_source find phase_deg at=ugf_source
let pm_source = 180 + phase_source
set pm_source_value = $&pm_source

* down on: the ota sinks the up current
alter vup dc=0
alter vupb dc=$supply_volts
alter vdn dc=$supply_volts
alter vdnb dc=0
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 40 1k 10g
set voltage_run = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 40 1k 10g
let input_voltage = {$voltage_run}.v(inn)
let loop_gain = (1 - input_voltage + i(vinject))/(input_voltage - i(vinject))
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac ugf_sink when gain_db=0 fall=1
meas ac phase_sink find phase_deg at=ugf_sink
let pm_sink = 180 + phase_sink
set pm_sink_value = $&pm_sink

let pm_low = $pm_idle_value
let pm_check = $pm_source_value
if pm_check < pm_low
  let pm_low = pm_check
end
let pm_check = $pm_sink_value
if pm_check < pm_low
  let pm_low = pm_check
end
echo "pm_deg = $&pm_low"
echo "pm_idle_deg = $pm_idle_value"
echo "pm_source_deg = $pm_source_value"
echo "pm_sink_deg = $pm_sink_value"
.endc
.end
