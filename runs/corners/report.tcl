# make corners's table: the whole macro, fresh and aged, at each corner of the run folder
# usage: tclsh runs/corners/report.tcl RUN_FOLDER RESULT_FILE

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl kit.tcl]
lassign $argv folder result
if {$result eq ""} {
    error "usage: report.tcl RUN_FOLDER RESULT_FILE"
}

set names {bits_ok fused_code c0_cold c0_hot power_uw}
set out [open $result w]
puts $out "# func and func_aged of make corners, read from $folder by runs/corners/report.tcl"
puts $out [format "%-10s %-6s %8s %6s %7s %6s %9s" bench corner bits_ok fused c0_cold c0_hot power_uw]
set missing {}
foreach bench {func func_aged} {
    foreach corner {tt ss ff sf fs} {
        set log [file join $folder spec $bench $corner command.log]
        if {![file exists $log]} {
            lappend missing "$bench $corner: no run"
            puts $out [format "%-10s %-6s  no run" $bench $corner]
            continue
        }
        set values [osamar::values [read [set file [open $log]]]]
        close $file
        set row {}
        foreach name $names {
            if {[dict exists $values $name]} {
                lappend row [dict get $values $name]
            } elseif {$name eq "power_uw" && $bench eq "func_aged"} {
                lappend row -
            } else {
                lappend row stopped
                lappend missing "$bench $corner: no $name"
            }
        }
        if {[lindex $row 0] ne "stopped" && [lindex $row 0] != 768} {
            lappend missing "$bench $corner: [lindex $row 0] of 768 bits"
        }
        puts $out [format "%-10s %-6s %8s %6s %7s %6s %9s" $bench $corner {*}$row]
    }
}
if {$missing ne {}} {
    puts $out "\nnot met or not run:"
    foreach line $missing {
        puts $out "  $line"
    }
}
close $out
puts [read [set file [open $result]]]
close $file
if {$missing ne {}} {
    exit 1
}
