ENNDZ ota_loop bench: phase margin and drive of the dummy-node buffer with CPOUT on its real network
* the pump and bias are drawn inside the core, so the load here is their schematic
.include circuit/enndz_bias.sp
.include circuit/enndz_cp.sp

* bias current of the drive buffers, raised by hand to see the drive scale with it
.param drive_bias=10u

vsupply vdd 0 {vdd}
vvddio vddio 0 {vddio}
iref vdd iref 10u
riref vdd iref 5meg
ciref iref 0 1p
xbias vdd 0 iref vbp vbpc vbn vbnc ota_bias enndz_bias

* pump with static switch gates
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
xcp vdd 0 up upb dn dnb cpout dummy vbp vbpc vbn vbnc enndz_cp

* buffer and mux wired as in enndz_output, with its wire loads
vota_meter vdd vdd_ota 0
xota vdd_ota 0 cpout dummy dummy ota_bias enndz_ota
vtest test 0 0
xmux vdd 0 test cpout vctrl pad dummy enndz_mux
cwire_cpout cpout 0 30f
cwire_dummy dummy 0 30f
cwire_vctrl vctrl 0 40f
cwire_pad pad 0 60f
cwire_ota_bias ota_bias 0 20f

* loop filter and varactor behind the loop gate, tester behind the pad
xfilter vctrl 0 enndz_filter
cvco vctrl 0 0.5p
xpad 0 vdd 0 vddio pad_ext pad sg13g2_IOPadAnalog
* the pad's resistors tie their bulk to the kit's global substrate node
.global sub!
vsubstrate sub! 0 0
vtester pad_ext 0 0.55

* output level
* CPOUT is held through 1 MH, a path for dc alone, so at the loop's frequencies it sees only the mux and what
* lies behind it. The filter node gets 1 GOhm to the same level, which fixes it while the loop gate is off.
vhold level 0 0.55
lhold cpout level 1meg
rhold vctrl level 1g

* loop broken at the output drains
* Both loops of the buffer close through the drains of its output cascodes: the one through INN, and the one
* through the output capacitors, CPOUT and INP, which a break at INN leaves closed once CPOUT is not held. The
* local loops inside the cell pass elsewhere and stay closed, as they are in use. ngspice can't open a node
* inside a cell, so the ac runs use a copy of this deck in which xota has those drains on the node drains
* (enndz_meas.ota_loop). The voltage and current injections at vbreak then give the loop gain with the
* operating point untouched (Tian's method). In this deck drains is a dead end.
vbreak dummy drains dc 0 ac 0
ibreak 0 dummy dc 0 ac 0

* every ac analysis keeps its operating point as a plot of its own, so the pump current is read without
* another operating point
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

* sourcing and sinking drive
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
op
let drive = -i(verror_low)
if -i(verror_middle) < drive
  let drive = -i(verror_middle)
end
if -i(verror_high) < drive
  let drive = -i(verror_high)
end
let drive = drive * 1e6
echo "ota_drive_sink_ua = $&drive"

* copy with the drains apart
shell PYTHONPATH=$ROOT python3 -m enndz_meas.ota_loop run.sp loop.sp xota drains
source loop.sp

* worst figures, kept in variables because every analysis starts a new plot
set pm_range = 360
set dc_gain_low = 1000
set pump_current = 0

* output at 0.55 V first, then the ends of the range
foreach level 055 040 068
  let output_volts = $level / 100
  alter vhold dc=$&output_volts
  alter vtester dc=$&output_volts

  * normal operation with the loop gate on, then test mode with the t-switch on
  * idle has both sources in dummy; with up on the ota sources the nmos current, and with down on it
  * sinks the pmos current
  set pm_worst = 360
  set gain_idle = 1000
  foreach mode normal test
    set test_volts = 0
    strcmp mode_check $mode test
    if $mode_check = 0
      set test_volts = $supply_volts
    end
    alter vtest dc=$test_volts
    set pm_mode = 360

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

      alter @vbreak[acmag]=1
      alter @ibreak[acmag]=0
      ac dec 40 1k 10g
      set voltage_run = $curplot
      setplot previous
      let load = abs(i(vhold)) * 1e6
      if load > $pump_current
        set pump_current = $&load
      end

      alter @vbreak[acmag]=0
      alter @ibreak[acmag]=1
      ac dec 40 1k 10g
      let voltage_gain = -{$voltage_run}.v(drains) / {$voltage_run}.v(dummy)
      let current_gain = i(vbreak) / (1 - i(vbreak))
      let loop_gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
      let gain_db = db(loop_gain)
      let phase_deg = 180/pi*cph(loop_gain)
      meas ac ugf_{$mode}_{$state}_$level when gain_db=0 fall=1
      meas ac phase_{$mode}_{$state}_$level find phase_deg at=ugf_{$mode}_{$state}_$level
      meas ac gain_{$mode}_{$state}_$level find gain_db at=1e3
      * the phase at the crossing is taken into (-360, 0], because where the loop gain is below zero at 1 kHz
      * (ss_cold, sinking at 0.68 V) its continuous phase starts at +180 or -180 by rounding
      let phase_crossing = phase_{$mode}_{$state}_$level
      let pm = 180 + phase_crossing - 360 * ceil(phase_crossing / 360)
      let dc_gain = gain_{$mode}_{$state}_$level
      if pm < $pm_mode
        set pm_mode = $&pm
      end
      if dc_gain < $dc_gain_low
        set dc_gain_low = $&dc_gain
      end
      strcmp state_check $state idle
      if $state_check = 0
        if dc_gain < $gain_idle
          set gain_idle = $&dc_gain
        end
      end
      if $level = 055
        set pm_{$mode}_{$state} = $&pm
      end
    end

    if $pm_mode < $pm_worst
      set pm_worst = $pm_mode
    end
    if $level = 055
      set pm_{$mode} = $pm_mode
    end
  end

  if $level = 055
    set pm_middle = $pm_worst
    set dc_gain_middle = $gain_idle
  else
    if $pm_worst < $pm_range
      set pm_range = $pm_worst
    end
  end
end

* each state at its worse mode
set pm_idle = $pm_normal_idle
if $pm_test_idle < $pm_idle
  set pm_idle = $pm_test_idle
end
set pm_source = $pm_normal_source
if $pm_test_source < $pm_source
  set pm_source = $pm_test_source
end
set pm_sink = $pm_normal_sink
if $pm_test_sink < $pm_sink
  set pm_sink = $pm_test_sink
end

echo "pm_deg = $pm_middle"
echo "pm_normal_deg = $pm_normal"
echo "pm_test_deg = $pm_test"
echo "pm_idle_deg = $pm_idle"
echo "pm_source_deg = $pm_source"
echo "pm_sink_deg = $pm_sink"
echo "pm_range_deg = $pm_range"
echo "dc_gain_db = $dc_gain_middle"
echo "dc_gain_min_db = $dc_gain_low"
echo "pump_current_ua = $pump_current"
.endc
.end
