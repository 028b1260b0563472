set results $::env(ENCODER_RESULTS)
set reports $::env(ENCODER_REPORTS)

read_db $results/6_final.odb
set block [ord::get_db_block]

drt::check_drc -output_file $reports/drc.rpt
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "check_drc left no DRC markers category"
}
set drc [$markers getMarkerCount]

set antenna_nets [check_antennas -report_file $reports/antenna.rpt]

# signal nets with two or more pins and no wire
set unrouted {}
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    lappend unrouted [$net getName]
  }
}

set file [open $reports/layout.violations w]
puts $file "drc = $drc"
puts $file "antenna_nets = $antenna_nets"
puts $file "unrouted_nets = [llength $unrouted]"
foreach name $unrouted {
  puts $file "unrouted $name"
}
close $file
