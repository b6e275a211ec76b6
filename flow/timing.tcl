# ------------------------------------------------------------------------
# timing.tcl  final timing of rowsieve_bist at one corner
# ------------------------------------------------------------------------

set corner  $::env(ROWSIEVE_CORNER)
set liberty $::env(ROWSIEVE_LIBERTY)
set results $::env(ROWSIEVE_RESULTS)
set report  $::env(ROWSIEVE_REPORT)

# ------------------------------------------------------------------------
# routed design, one Liberty, flow's extraction
# ------------------------------------------------------------------------

read_liberty $liberty
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

# The parasitics must be in before the SDC, which measures the mean clock
# arrival of the built tree.
set ::clock_tree_built 1
read_sdc $::env(ROWSIEVE_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------

proc captured {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

set unconstrained [captured { check_setup -verbose -unconstrained_endpoints }]
set unconstrained [lsearch -all -regexp [split $unconstrained "\n"] {^\s+\S}]

set out [open $report w]
puts $out "corner = $corner"
puts $out "liberty = $liberty"
puts $out "unconstrained_endpoints = [llength $unconstrained]"

puts $out "\[check_setup\]"
puts -nonewline $out [captured { check_setup -verbose }]

foreach {section side} {setup max hold min} {
    puts $out "\[$section\]"
    puts -nonewline $out [captured "report_worst_slack -$side -digits 4"]
    puts -nonewline $out [captured "report_checks -path_delay $side -format end -group_path_count 10000 -digits 4"]
}

puts $out "\[end\]"
close $out

# worst paths for the reader
sta::redirect_file_begin [file rootname $report]_paths.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
sta::redirect_file_end
