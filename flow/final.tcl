read_db $::env(ODB)

check_antennas -report_file $::env(REPORT)_antennas.rpt

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}
puts "cells = $cells"
