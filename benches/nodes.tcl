source [file join [file dirname [info script]] .. tcl nodes.tcl]

# row 7 couples to neighbours on both sides, as most rows do
set row 7

if {![info exists ::env(SIGNOFF_NETLIST)]} {
    puts stderr "nodes: SIGNOFF_NETLIST is not set; run under signoff"
    exit 1
}
set file [open $::env(SIGNOFF_NETLIST)]
set text [read $file]
close $file

# the column drawn with QB's read branch cut off at its strap
set result [osamar::storage_nodes $text $row bitcol_split]
foreach name {q_ff qb_ff read_ff mismatch_pct} {
    puts "$name = [format %.4f [dict get $result $name]]"
}
