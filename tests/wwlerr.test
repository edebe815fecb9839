package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl wwlerr.tcl]

set ratio [expr {50.0 / 57.0}]

proc case_error {name windows} {
    set columns [osamar::read_columns [file join $::here cases $name]]
    return [osamar::worst_error [dict get $columns time] [dict get $columns v(vwwl)] \
        [dict get $columns v(xdut.vtap)] $::ratio $windows]
}

# V(tap) = b, so the target is 1 V; VWWL is 12 mV high at 6 ns and 7 mV low elsewhere
test wwlerr-known {known error, its sign and its time} -body {
    set result [case_error wwlerr_known.txt {{0 10e-9 "code 0"}}]
    list [format %.2f [expr {[dict get $result error] * 1e3}]] [format %.2f [expr {[dict get $result value] * 1e3}]] \
        [format %.1f [expr {[dict get $result time] * 1e9}]] [dict get $result label]
} -result {12.00 12.00 6.0 {code 0}}

test wwlerr-window-bounds {samples outside the windows are ignored} -body {
    set result [case_error wwlerr_known.txt {{0 5e-9 "early"} {7e-9 10e-9 "late"}}]
    format %.2f [expr {[dict get $result value] * 1e3}]
} -result -7.00

# +12 mV in the first window and -18 mV in the second, then the other way round; a 100 mV
# error between the windows must be ignored
test wwlerr-worst-second {the larger error in the second window} -body {
    set result [case_error wwlerr_two_windows_a.txt {{0 10e-9 first} {20e-9 30e-9 second}}]
    list [format %.2f [expr {[dict get $result value] * 1e3}]] [dict get $result label]
} -result {-18.00 second}

test wwlerr-worst-first {the larger error in the first window} -body {
    set result [case_error wwlerr_two_windows_b.txt {{0 10e-9 first} {20e-9 30e-9 second}}]
    list [format %.2f [expr {[dict get $result value] * 1e3}]] [dict get $result label]
} -result {-18.00 first}

test wwlerr-missing {a missing file is an error} -body {
    case_error wwlerr_missing.txt {{0 10e-9 x}}
} -returnCodes error -match glob -result {cannot read*}

test wwlerr-garbled {a garbled file is an error} -body {
    case_error wwlerr_garbled.txt {{0 10e-9 x}}
} -returnCodes error -match glob -result {*not a number*}

test wwlerr-empty-window {a window without samples is an error} -body {
    case_error wwlerr_known.txt {{20e-9 30e-9 x}}
} -returnCodes error -match glob -result {*holds no sample*}

test wwlerr-bad-ratio {a ratio of zero is an error} -body {
    osamar::worst_error {0 1} {1 1} {0.8 0.8} 0 {{0 1 x}}
} -returnCodes error -match glob -result {*positive number*}

# error falls linearly from 50 mV at 0 to 0 at 100 ns, so it enters a 20 mV band at 60 ns
test wwlerr-settle-known {settling time of a linear decay} -body {
    set time {}
    set vwwl {}
    set vtap {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend time [expr {$i * 10e-9}]
        lappend vwwl [expr {1.0 + max(0.0, 0.05 * (1 - $i / 10.0))}]
        lappend vtap $ratio
    }
    set result [osamar::settle_time $time $vwwl $vtap $ratio 0 200e-9 0.020]
    list [format %.2f [expr {[dict get $result time] * 1e9}]] [dict get $result settled]
} -result {60.00 1}

test wwlerr-settle-undershoot {an undershoot after the first entry counts} -body {
    set result [osamar::settle_time {0 10e-9 20e-9 30e-9 40e-9} {1.05 1.0 0.95 1.0 1.0} \
        [lrepeat 5 $ratio] $ratio 0 40e-9 0.020]
    format %.2f [expr {[dict get $result time] * 1e9}]
} -result 26.00

test wwlerr-settle-never {a band still left at the end is reported unsettled} -body {
    set result [osamar::settle_time {0 10e-9 20e-9} {1.05 1.04 1.03} [lrepeat 3 $ratio] $ratio 0 20e-9 0.020]
    list [format %.1f [expr {[dict get $result time] * 1e9}]] [dict get $result settled]
} -result {20.0 0}

proc case_schedule {name} {
    return [osamar::read_schedule [file join $::here cases $name]]
}

test wwlerr-schedule-known {the wwl schedule is read in order} -body {
    set schedule [case_schedule wwlerr_schedule.txt]
    set steps [dict get $schedule steps]
    list [dict get $schedule enable] [dict get $schedule window] [llength $steps] [lindex $steps 0] [lindex $steps end]
} -result {20 {940 1020} 10 {1020 0 1 1220 1300} {3540 7 4 3740 3820}}

test wwlerr-schedule-windows {windows in s with their labels} -body {
    set windows [osamar::schedule_windows [case_schedule wwlerr_schedule.txt]]
    set first [lindex $windows 0]
    set last [lindex $windows end]
    list [llength $windows] [format "%.2f %.2f" [expr {[lindex $first 0] * 1e9}] [expr {[lindex $first 1] * 1e9}]] \
        [lindex $first 2] [format "%.2f %.2f" [expr {[lindex $last 0] * 1e9}] [expr {[lindex $last 1] * 1e9}]] \
        [lindex $last 2] [lindex $windows 8 2]
} -result {11 {940.00 1020.00} {code 0} {3740.00 3820.00} {7 to 4} {7 to 0}}

test wwlerr-schedule-missing {a missing schedule is an error} -body {
    case_schedule wwlerr_schedule_missing.txt
} -returnCodes error -match glob -result {cannot read*}

test wwlerr-schedule-garbled {a garbled time is an error} -body {
    case_schedule wwlerr_schedule_garbled.txt
} -returnCodes error -match glob -result {*'step 1300 1 2 15OO 1580' is garbled}

test wwlerr-schedule-no-enable {a schedule without the enable time is an error} -body {
    case_schedule wwlerr_schedule_no_enable.txt
} -returnCodes error -match glob -result {*missing}

test wwlerr-schedule-reversed {a window that ends before it starts is an error} -body {
    case_schedule wwlerr_schedule_reversed.txt
} -returnCodes error -match glob -result {*'step 1580 2 3 1780 1760' is out of order}

test wwlerr-schedule-code {a code outside 0 to 7 is an error} -body {
    set path [makeFile "window 0 0 0 940 1020\nstep 1020 0 8 1220 1300\nenable 20" schedule_code.txt]
    osamar::read_schedule $path
} -returnCodes error -match glob -result {*code outside 0 to 7}

test wwlerr-schedule-keyword {an unknown line is an error} -body {
    set path [makeFile "window 0 0 0 940 1020\nstep 1020 0 1 1220 1300\nwait 20\nenable 20" schedule_keyword.txt]
    osamar::read_schedule $path
} -returnCodes error -match glob -result {*'wait 20' is garbled}

cleanupTests
