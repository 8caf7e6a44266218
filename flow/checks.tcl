read_db $::env(CTRL_ODB)

set report [open $::env(CTRL_REPORT) w]
puts $report "antenna_nets [check_antennas -report_file [file rootname $::env(CTRL_REPORT)]_antennas.log]"

# check_placement raises DPL-0033 on any violation and lists them in its json report
file delete -force $::env(CTRL_PLACEMENT)
if {[catch {check_placement -verbose -report_file_name $::env(CTRL_PLACEMENT)} message]} {
    puts "check_placement: $message"
    puts $report "placement failed"
} else {
    puts $report "placement passed"
}
close $report
