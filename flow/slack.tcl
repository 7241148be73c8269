# worst slack of the routed block at one corner
foreach variable {SLACK_LIB SLACK_DELAY SLACK_SDC RESULTS} {
  if {![info exists ::env($variable)]} {
    puts stderr "slack.tcl: $variable is not set"
    exit 1
  }
}

# load the routed block with one corner's Liberty
read_liberty $::env(SLACK_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SLACK_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Refuse a SPEF that leaves a loaded net without parasitics. The tree
# builder's dummy loads drive nothing, so their nets carry no wire.
with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {[llength $pin] != 1} {
    puts stderr "slack.tcl: unreadable annotation line: $line"
    exit 1
  }
  set net [$pin net]
  if {$net eq "NULL"} {
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  if {[llength $loads] > 0} {
    puts stderr "slack.tcl: no parasitics on the loaded net of $name"
    exit 1
  }
}

# Print the worst slack over every path group. An unconstrained design has no
# worst path, so it is refused rather than read as a large slack.
set paths [find_timing_paths -path_delay $::env(SLACK_DELAY) -group_path_count 1]
if {[llength $paths] == 0} {
  puts stderr "slack.tcl: no constrained path"
  exit 1
}
check_setup -verbose
report_checks -path_delay $::env(SLACK_DELAY) -format full_clock_expanded -digits 3
puts "worst_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd $::env(SLACK_DELAY)]]]"
