set corner $::env(ENCODER_CORNER)
set results $::env(ENCODER_RESULTS)
set reports $::env(ENCODER_REPORTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# the slow corner takes 12% more wire capacitance and the fast one 12% less
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
set capacitance {slow 1.12 fast 0.88}
if {![dict exists $libraries $corner]} {
  error "unknown corner $corner"
}

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/IHP_rcx_patterns.rules
set nominal $reports/$corner.nominal.spef
write_spef $nominal
set file [open $nominal]
set text [read $file]
close $file
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT [dict get $capacitance $corner] PF" text]} {
  error "no C_UNIT line in $nominal"
}
set spef $reports/$corner.spef
set file [open $spef w]
puts -nonewline $file $text
close $file
read_spef $spef

# derates, then the constraints as the flow had them after the tree
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# the SDC sets loads, which need the parasitics read again
read_spef $spef

# reports
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $reports/$corner.hold.rpt
check_setup -verbose > $reports/$corner.check_setup.rpt

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
set endpoints [llength [sta::endpoints]]
set file [open $reports/$corner.timing w]
puts $file "corner = $corner"
puts $file "endpoints = $endpoints"
puts $file "setup_slack_ns = [format %.4f [sta::time_sta_ui $setup]]"
puts $file "hold_slack_ns = [format %.4f [sta::time_sta_ui $hold]]"
close $file
