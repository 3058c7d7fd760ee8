read_db $::env(RESULTS_DIR)/6_final.odb

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]
puts "antenna_violations = $antenna_nets"

set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts "cells = $cells"
