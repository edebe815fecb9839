source [file join [file dirname [info script]] .. tcl figures.tcl]

set states {one_d0 one_d1 zero_d0 zero_d1 alt_d0 alt_d1}

proc main {states} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set figures [osamar::read_figures [file join $::env(SIGNOFF_DIR) run.log]]

    set column [osamar::extreme $figures [lmap state $states {string cat i_${state}_na}] largest]
    set slice [osamar::extreme $figures [lmap state $states {string cat i_slice_${state}_na}] largest]
    set names [list macro_settle_pct]
    foreach state $states {
        lappend names col_${state}_settle_pct slice_${state}_settle_pct
    }
    set drift [osamar::extreme $figures $names largest]

    puts "# worse column state: [dict get $column name], worse slice: [dict get $slice name]"
    puts [format "i_per_bit_na = %.4f" [dict get $column value]]
    puts [format "i_slice_per_bit_na = %.4f" [dict get $slice value]]
    puts [format "settle_pct = %.3f" [dict get $drift value]]
    if {[dict get $drift value] > 2} {
        error "[dict get $drift name] is [dict get $drift value] %, so the currents have not settled"
    }
}

if {[catch {main $states} message]} {
    puts stderr "leak_post: $message"
    exit 1
}
