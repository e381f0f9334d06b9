# Routed logic's timing and electrical figures

# Load the final layout at both library corners. The corners are read here
# rather than from the flow's CORNERS, so a flow that repairs one corner
# alone is still timed at both.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(PLATFORM_TCL)
set corners {slow fast}
define_corners {*}$corners
foreach file $::env(WC_NLDM_LIB_FILES) {
  read_liberty -corner slow $file
}
foreach file $::env(BC_NLDM_LIB_FILES) {
  read_liberty -corner fast $file
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the project's constraints with the tree built, between two reads of
# the extracted parasitics. The port delays need the clock latencies, and a
# load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SINTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set out [open $::env(REPORTS_DIR)/sinter_figures.rpt w]

# Name the time unit of every slack below
set scale [sta::unit_scale time]
if {abs($scale - 1e-12) < 1e-15} {
  puts $out "time_unit ps"
} elseif {abs($scale - 1e-9) < 1e-12} {
  puts $out "time_unit ns"
} else {
  error "unexpected time unit $scale"
}

# Worst setup and hold slack at each corner
foreach corner $corners {
  foreach {check side} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $side -corner $corner -sort_by_slack -group_path_count 1] 0]
    if {$path eq ""} {
      error "no $check path at the $corner corner"
    }
    puts $out "${check}_slack $corner [sta::format_time [$path slack] 4]"
  }
}

# Slew, capacitance and fanout limits over both corners. The counts crash
# OpenSTA unless the limits have been reported first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $::env(REPORTS_DIR)/sinter_limits.rpt
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $out "max_fanout_violations [sta::max_fanout_violation_count]"

# Antenna rule on the routed nets
puts $out "antenna_violations [check_antennas]"

# Count what the timer could not check
sta::with_output_to_variable text {
  check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
set text [string trim $text]
puts $out "unchecked_lines [expr {$text eq "" ? 0 : [llength [split $text \n]]}]"

# Count cells and their area, fill and taps left out
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [string match TAPCELL* [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $out "cells $cells"
puts $out "area_um2 [format %.2f $area]"
close $out

# Keep the worst paths for the reader
foreach corner $corners {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/sinter_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/sinter_hold_$corner.rpt
}
if {$text ne ""} {
  puts $text
}
