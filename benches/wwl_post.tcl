source [file join [file dirname [info script]] .. tcl wwlerr.tcl]

set ratio [expr {50.0 / 57.0}]
set tolerance 0.020

proc main {ratio tolerance} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    set schedule [osamar::read_schedule [file join $dir wwl_steps.txt]]
    set columns [osamar::read_columns [file join $dir wwl_wave.txt]]
    foreach name {time v(vwwl) v(xdut.vtap)} {
        if {![dict exists $columns $name]} {
            error "wwl_wave.txt has no column $name"
        }
    }
    set time [dict get $columns time]
    set vwwl [dict get $columns v(vwwl)]
    set vtap [dict get $columns v(xdut.vtap)]

    set worst [osamar::worst_error $time $vwwl $vtap $ratio [osamar::schedule_windows $schedule]]

    set settle [osamar::settle_time $time $vwwl $vtap $ratio [expr {[dict get $schedule enable] * 1e-9}] \
        [expr {[lindex [dict get $schedule window] 1] * 1e-9}] $tolerance]
    if {![dict get $settle settled]} {
        puts stderr "wwl: VWWL does not settle after enable"
    }
    puts [format "en_settle_ns = %.2f" [expr {[dict get $settle time] * 1e9}]]
    foreach step [dict get $schedule steps] {
        lassign $step start from to measure end
        set settle [osamar::settle_time $time $vwwl $vtap $ratio [expr {$start * 1e-9}] [expr {$end * 1e-9}] $tolerance]
        if {![dict get $settle settled]} {
            puts stderr "wwl: VWWL does not settle after the step from $from to $to"
        }
        puts [format "settle_ns_%d%d = %.2f" $from $to [expr {[dict get $settle time] * 1e9}]]
    }
    puts [format "err_at_ns = %.2f" [expr {[dict get $worst time] * 1e9}]]
    puts "# largest error in window '[dict get $worst label]', signed [format %.2f [expr {[dict get $worst value] * 1e3}]] mV"
    puts [format "err_mv = %.3f" [expr {[dict get $worst error] * 1e3}]]
}

if {[catch {main $ratio $tolerance} message]} {
    puts stderr "wwl_post: $message"
    exit 1
}
