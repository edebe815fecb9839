source [file join [file dirname [info script]] .. tcl wwlerr.tcl]
source [file join [file dirname [info script]] .. tcl phase.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set worst ""
    foreach name {c0_idle c0_write c7_idle c7_write} {
        set columns [osamar::read_columns [file join $::env(SIGNOFF_DIR) loop_$name.txt]]
        foreach column {frequency gain_db gain_deg} {
            if {![dict exists $columns $column]} {
                error "loop_$name.txt has no column $column"
            }
        }
        set result [osamar::phase_margin [dict get $columns frequency] \
            [dict get $columns gain_db] [dict get $columns gain_deg]]
        set dc_gain [lindex [dict get $columns gain_db] 0]
        puts [format "pm_deg_%s = %.2f" $name [dict get $result pm]]
        puts [format "ugf_mhz_%s = %.3f" $name [expr {[dict get $result ugf] * 1e-6}]]
        puts [format "dc_gain_db_%s = %.1f" $name $dc_gain]
        if {$worst eq "" || [dict get $result pm] < [dict get $worst pm]} {
            set worst $result
        }
    }
    puts [format "ugf_mhz = %.3f" [expr {[dict get $worst ugf] * 1e-6}]]
    puts [format "pm_deg = %.2f" [dict get $worst pm]]
}

if {[catch main message]} {
    puts stderr "loop_post: $message"
    exit 1
}
