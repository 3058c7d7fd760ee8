ENNDZ ota_loop bench: phase margin and drive of the dummy-node buffer with the pump as its load
* the pump and bias are drawn inside the core, so the load here is their schematic
.include circuit/enndz_bias.sp
.include circuit/enndz_cp.sp

* bias current of the drive buffers, raised by hand to see the drive scale with it
.param drive_bias=10u

vsupply vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc ota_bias enndz_bias

* pump with static switch gates and its output held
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

* every ac analysis keeps its operating point as a plot of its own, so the pump current and the sinking
* drive are read without another operating point
.options keepopinfo

* drive buffers at the ends and the middle of the output range, each output held 50 mV below or above
* its input with the loop open
vdrive_low drive_low 0 0.40
verror_low drive_out_low drive_low -0.05
ibias_low drive_bias_low 0 {drive_bias}
xdrive_low vdd 0 drive_low drive_out_low drive_out_low drive_bias_low enndz_ota
vdrive_middle drive_middle 0 0.55
verror_middle drive_out_middle drive_middle -0.05
ibias_middle drive_bias_middle 0 {drive_bias}
xdrive_middle vdd 0 drive_middle drive_out_middle drive_out_middle drive_bias_middle enndz_ota
vdrive_high drive_high 0 0.68
verror_high drive_out_high drive_high -0.05
ibias_high drive_bias_high 0 {drive_bias}
xdrive_high vdd 0 drive_high drive_out_high drive_out_high drive_bias_high enndz_ota

.control
op
let supply = v(vdd)
set supply_volts = $&supply
let ota_current = i(vota_meter) * 1e6
echo "ota_quiescent_ua = $&ota_current"

* sourcing drive from this operating point, sinking drive from the first loop-gain run
let drive = i(verror_low)
if i(verror_middle) < drive
  let drive = i(verror_middle)
end
if i(verror_high) < drive
  let drive = i(verror_high)
end
let drive = drive * 1e6
echo "ota_drive_source_ua = $&drive"
alter verror_low dc=0.05
alter verror_middle dc=0.05
alter verror_high dc=0.05

* worst figures, kept in variables because every analysis starts a new plot
set pm_range = 360
set dc_gain_low = 1000
set pump_current = 0
set sink_drive_read = 0

* output at 0.55 V first, then the ends of the range
foreach level 055 040 068
  let output_volts = $level / 100
  alter vhold dc=$&output_volts

  * idle has both sources in dummy; with up on the ota sources the nmos current, and with down on it
  * sinks the pmos current
  set pm_worst = 360
  foreach state idle source sink
    set up_volts = 0
    set upb_volts = $supply_volts
    set down_volts = 0
    set downb_volts = $supply_volts
    strcmp state_check $state source
    if $state_check = 0
      set up_volts = $supply_volts
      set upb_volts = 0
    end
    strcmp state_check $state sink
    if $state_check = 0
      set down_volts = $supply_volts
      set downb_volts = 0
    end
    alter vup dc=$up_volts
    alter vupb dc=$upb_volts
    alter vdn dc=$down_volts
    alter vdnb dc=$downb_volts

    alter @vinject[acmag]=1
    alter @iinject[acmag]=0
    ac dec 40 1k 10g
    set voltage_run = $curplot
    setplot previous
    let load = abs(i(vhold)) * 1e6
    if load > $pump_current
      set pump_current = $&load
    end
    if $sink_drive_read = 0
      let drive = -i(verror_low)
      if -i(verror_middle) < drive
        let drive = -i(verror_middle)
      end
      if -i(verror_high) < drive
        let drive = -i(verror_high)
      end
      let drive = drive * 1e6
      echo "ota_drive_sink_ua = $&drive"
      set sink_drive_read = 1
    end

    alter @vinject[acmag]=0
    alter @iinject[acmag]=1
    ac dec 40 1k 10g
    let input_voltage = {$voltage_run}.v(inn)
    let loop_gain = (1 - input_voltage + i(vinject))/(input_voltage - i(vinject))
    let gain_db = db(loop_gain)
    let phase_deg = 180/pi*cph(loop_gain)
    meas ac ugf_{$state}_$level when gain_db=0 fall=1
    meas ac phase_{$state}_$level find phase_deg at=ugf_{$state}_$level
    meas ac gain_{$state}_$level find gain_db at=1e3
    let pm = 180 + phase_{$state}_$level
    let dc_gain = gain_{$state}_$level
    if pm < $pm_worst
      set pm_worst = $&pm
    end
    if dc_gain < $dc_gain_low
      set dc_gain_low = $&dc_gain
    end
    set pm_{$state} = $&pm
    set gain_{$state} = $&dc_gain
  end

  strcmp level_check $level 055
  if $level_check = 0
    set pm_middle = $pm_worst
    set pm_idle_middle = $pm_idle
    set pm_source_middle = $pm_source
    set pm_sink_middle = $pm_sink
    set dc_gain_middle = $gain_idle
  else
    if $pm_worst < $pm_range
      set pm_range = $pm_worst
    end
  end
end

echo "pm_deg = $pm_middle"
echo "pm_idle_deg = $pm_idle_middle"
echo "pm_source_deg = $pm_source_middle"
echo "pm_sink_deg = $pm_sink_middle"
echo "pm_range_deg = $pm_range"
echo "dc_gain_db = $dc_gain_middle"
echo "dc_gain_min_db = $dc_gain_low"
echo "pump_current_ua = $pump_current"
.endc
.end
