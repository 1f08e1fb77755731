# Checks of the routed trim logic's layout

# The run script sets the layout and the report folder.
set reports $::env(TRIM_REPORTS)
read_db $::env(TRIM_ODB)

# Design rules on the final layout, fill cells included
drt::check_drc -output_file $reports/drc.rpt

# Antenna rule
check_antennas -report_file $reports/antennas.rpt

# Cells and areas, fill cells aside
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]

# Figures for the run script
set out [open $reports/layout.rpt w]
puts $out "cell_count $cells"
puts $out [format "cell_area_um2 %.1f" $cell_area]
puts $out [format "core_area_um2 %.1f" $core_area]
close $out
