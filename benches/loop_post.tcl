source [file join [file dirname [info script]] .. tcl wwlerr.tcl]
source [file join [file dirname [info script]] .. tcl phase.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set files {}
    foreach name {c0_idle c0_write c7_idle c7_write} {
        lappend files $name [file join $::env(SIGNOFF_DIR) loop_$name.txt]
    }
    set loop [osamar::loop_cases $files]
    dict for {name result} [dict get $loop cases] {
        puts [format "pm_deg_%s = %.2f" $name [dict get $result pm]]
        puts [format "ugf_mhz_%s = %.3f" $name [expr {[dict get $result ugf] * 1e-6}]]
        puts [format "dc_gain_db_%s = %.1f" $name [dict get $result dc_gain_db]]
    }
    set worst [dict get $loop cases [dict get $loop worst]]
    puts [format "ugf_mhz = %.3f" [expr {[dict get $worst ugf] * 1e-6}]]
    puts [format "pm_deg = %.2f" [dict get $worst pm]]
}

if {[catch main message]} {
    puts stderr "loop_post: $message"
    exit 1
}
