read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

source $::env(ACTIVITY)

set report $::env(REPORT)
set file [open $report w]
puts $file "Liberty $::env(LIBERTY)"
puts $file [format "Clock clk at %.1f ns" [get_property [get_clocks clk] period]]
puts $file "Input activity in transitions per clock period, and duty"
foreach port [get_ports -filter "direction == input"] {
    set name [get_full_name $port]
    if {$name eq "clk"} continue
    puts $file [format "  %-8s %.4f %.4f" $name {*}[dict get $activity $name]]
}
close $file
report_power -digits 4 >> $report
