# runs a deck whose array wire is set from the run's own extraction of the column
# usage: tclsh benches/loaded.tcl DECK [POST ...]

set here [file dirname [info script]]
foreach name {kit loads} {
    source [file join $here .. tcl $name.tcl]
}

proc main {deck post} {
    set condition [osamar::condition]
    set loads [osamar::run_loads]
    # under signoff the deck and its waves sit in the run's own folder, as for a deck bench
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [osamar::workdir [file rootname [file tail $deck]]]
    }

    # the deck's own cell includes give way to the run's netlist, as signoff does for a deck
    set lines [split [osamar::read_text $deck] \n]
    set cells {}
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?\.\./build/netlist/(\w+)\.spice"?\s*$} $line - cell]} {
            lappend cells $cell
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line - included]} {
            set line ".include \"[file normalize [file join [file dirname $deck] $included]]\""
        }
        lappend body $line
    }
    set text "[lindex $lines 0]\n[osamar::header [expr {[dict get $condition seed] ne ""}]]\n"
    append text ".temp [dict get $condition temp]\n.param vdd=[dict get $condition vdd]\n"
    foreach file [osamar::netlists $cells] {
        append text ".include \"$file\"\n"
    }
    append text "\n* array wire of row [dict get $loads row] of the extracted column\n"
    foreach {param key} {cell_wwl wwl_ff cell_rwl rwl_ff col_wbl wbl_ff col_wblb wblb_ff col_rbl rbl_ff} {
        append text [format ".param %s=%.4ge-15\n" $param [dict get $loads $key]]
    }
    append text [join $body \n]
    set path [osamar::write_text [file join $dir run.sp] $text]

    # ngspice writes the post script's files into the run's folder
    cd $dir
    set log [osamar::ngspice $path]
    puts [format "cell_wwl_ff = %.3f\ncell_rwl_ff = %.3f" [dict get $loads wwl_ff] [dict get $loads rwl_ff]]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$} $log] {
        puts "$name = $value"
    }
    if {[llength $post]} {
        set ::env(SIGNOFF_DIR) $dir
        puts [exec {*}$post 2>@stderr]
    }
}

set root [pwd]
if {![llength $argv]} {
    puts stderr "usage: tclsh benches/loaded.tcl DECK \[POST ...\]"
    exit 2
}
set deck [file normalize [lindex $argv 0]]
set post [lmap word [lrange $argv 1 end] {
    expr {[file exists [file join $root $word]] ? [file normalize [file join $root $word]] : $word}
}]
if {[catch {main $deck $post} message]} {
    puts stderr "loaded: $message"
    exit 1
}
