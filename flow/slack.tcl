read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORT)
check_setup -verbose > $report.setup
if {[file size $report.setup] > 0} {
    error "check_setup found unconstrained or looping paths, see $report.setup"
}
report_checks -path_delay min_max -format full_clock_expanded -fields {slew cap fanout} \
    -digits 4 > $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# derate read back from the timer
write_sdc $report.sdc
set derate [dict create]
set file [open $report.sdc]
foreach line [split [read $file] \n] {
    if {![string match set_timing_derate* $line]} continue
    if {![regexp {^set_timing_derate(( -(cell_delay|net_delay))?) -(early|late) ([0-9.]+)$} \
            $line -> kinds - - edge value]} {
        error "unread derate: $line"
    }
    if {$kinds eq ""} {
        set kinds {cell_delay net_delay}
    }
    foreach kind $kinds {
        set kind [string trimleft $kind -]
        if {$edge eq "early"} {
            dict set derate $kind,early [expr {100.0 * (1.0 - $value)}]
        } else {
            dict set derate $kind,late [expr {100.0 * ($value - 1.0)}]
        }
    }
}
close $file
set least {}
foreach key {cell_delay,early cell_delay,late net_delay,early net_delay,late} {
    if {![dict exists $derate $key]} {
        error "no derate on $key"
    }
    set value [dict get $derate $key]
    if {$least eq "" || $value < $least} {
        set least $value
    }
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {abs($value) > 1e6} {
        error "no constrained path"
    }
}
puts [format "setup_ns = %.4f" $setup]
puts [format "hold_ns = %.4f" $hold]
puts [format "derate_pct = %.2f" $least]
