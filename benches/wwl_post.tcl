source [file join [file dirname [info script]] .. tcl wwlerr.tcl]

set ratio [expr {50.0 / 57.0}]
set tolerance 0.020

proc read_steps {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set steps {}
    set window {}
    set enable {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "$path: '$line' is garbled"
            }
        }
        switch -- [lindex $line 0] {
            window {
                if {[llength $line] != 6} { error "$path: '$line' is garbled" }
                set window [lrange $line 1 end]
            }
            step {
                if {[llength $line] != 6} { error "$path: '$line' is garbled" }
                lappend steps [lrange $line 1 end]
            }
            enable {
                if {[llength $line] != 2} { error "$path: '$line' is garbled" }
                set enable [lindex $line 1]
            }
            default {
                error "$path: '$line' is garbled"
            }
        }
    }
    if {$window eq "" || $enable eq "" || [llength $steps] == 0} {
        error "$path: the code 0 window, the enable time or the steps are missing"
    }
    return [list $window $enable $steps]
}

proc main {ratio tolerance} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    lassign [read_steps [file join $dir wwl_steps.txt]] window enable steps
    set columns [osamar::read_columns [file join $dir wwl_wave.txt]]
    foreach name {time v(vwwl) v(xdut.vtap)} {
        if {![dict exists $columns $name]} {
            error "wwl_wave.txt has no column $name"
        }
    }
    set time [dict get $columns time]
    set vwwl [dict get $columns v(vwwl)]
    set vtap [dict get $columns v(xdut.vtap)]

    # times in the schedule are in ns, the waves in s
    set windows [list [list [expr {[lindex $window 3] * 1e-9}] [expr {[lindex $window 4] * 1e-9}] "code 0"]]
    foreach step $steps {
        lassign $step start from to measure end
        lappend windows [list [expr {$measure * 1e-9}] [expr {$end * 1e-9}] "$from to $to"]
    }
    set worst [osamar::worst_error $time $vwwl $vtap $ratio $windows]

    set settle [osamar::settle_time $time $vwwl $vtap $ratio [expr {$enable * 1e-9}] \
        [expr {[lindex $window 4] * 1e-9}] $tolerance]
    if {![dict get $settle settled]} {
        puts stderr "wwl: VWWL does not settle after enable"
    }
    puts [format "en_settle_ns = %.2f" [expr {[dict get $settle time] * 1e9}]]
    foreach step $steps {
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
