source [file join [file dirname [info script]] .. tcl figures.tcl]

set gaps {wwl_to_pch_ps rwl_to_pch_ps pch_to_wwl_ps pch_to_rwl_ps wwl_to_latch_ps qle_to_rbldn_ps rwl_to_latch_standby_ps
    qle_to_trip_ps}

proc main {gaps} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [osamar::read_figures [file join $::env(SIGNOFF_DIR) run.log]]
    set smallest [osamar::extreme $figures $gaps smallest]
    puts "# smallest gap: [dict get $smallest name]"
    puts [format "gap_min_ps = %.2f" [dict get $smallest value]]
}

if {[catch {main $gaps} message]} {
    puts stderr "ctrl_post: $message"
    exit 1
}
