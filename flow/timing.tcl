set corner $::env(TIMING_CORNER)
set results $::env(RESULTS_DIR)
set liberty [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $liberty $corner]
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

foreach {check flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  # openroad returns a huge slack where no path is constrained
  if {abs($slack) > 1e6} {
    error "no $check path is constrained at the $corner corner"
  }
  puts [format "%s_%s_ns = %.4f" $check $corner $slack]
}
