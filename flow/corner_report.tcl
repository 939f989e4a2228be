# Final timing at one Liberty corner, one corner a session
set corner $::env(REPORT_CORNER)
set report $::env(REPORTS_DIR)/6_timing_$corner.rpt
file delete $report

proc record {args} {
  tee -append -file $::report $args
}

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# The flow's SPEF escapes the brackets in the clock buffers' names (clkbuf_0_in_bus\[0\]),
# and OpenSTA then finds neither those buffers nor the parasitics of the nets that they
# drive. We read a copy without the escapes.
set source [open $::env(RESULTS_DIR)/6_final.spef]
set text [string map [list "\\\[" "\[" "\\\]" "\]"] [read $source]]
close $source
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
set copy [open $spef w]
puts -nonewline $copy $text
close $copy
read_spef $spef

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# every driven net carries parasitics
# The tree's dummy loads (clkload*) drive no net and are listed as unannotated.
tee -quiet -variable annotation {report_parasitic_annotation -report_unannotated}
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [$pin net] ne "NULL"} {
    error "no parasitics on the net driven by $name"
  }
}

record puts "corner $corner"
record puts "liberty $::env([string toupper $corner]_LIB_FILES)"
record report_worst_slack -max -digits 3
record report_worst_slack -min -digits 3
record report_tns -digits 3
record report_check_types -max_slew -max_capacitance -max_fanout -violators
record report_checks -path_delay max -format full_clock_expanded -digits 3
record report_checks -path_delay min -format full_clock_expanded -digits 3
