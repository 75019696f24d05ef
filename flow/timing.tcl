read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# The bench holds the derate itself, whatever the SDC carries
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
if { ![check_setup -verbose] } {
  puts "constraints incomplete"
}

# SLACK BY CLOCK
foreach {check delay} {setup max hold min} {
  foreach clock [all_clocks] {
    set name [get_name $clock]
    set paths [find_timing_paths -path_delay $delay -path_group $name -group_path_count 1]
    if { [llength $paths] == 0 } {
      puts "slack $check $name none"
    } else {
      puts "slack $check $name [get_property [lindex $paths 0] slack]"
    }
  }
}

# UNROUTED NETS
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts "unrouted $unrouted"

report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 3
