# runs the leakage attempts at ff, 1.32 V, 85 C on the schematic netlists
# usage, from the project's root: tclsh runs/leakage/run.tcl [attempt_N ...]

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl kit.tcl]
set ::env(CORNER) ff

# attempts whose blocks have changed since, with the commit that they ran at
set retired {attempt_2 e7d585d}

set names $argv
if {![llength $names]} {
    set names [lmap path [lsort [glob -directory $here attempt_*.sp]] {
        set name [file rootname [file tail $path]]
        if {[dict exists $retired $name]} continue
        set name
    }]
}
foreach name $names {
    if {[dict exists $retired $name]} {
        puts stderr "$name runs only at commit [dict get $retired $name], see its record"
        exit 1
    }
}
set dir [osamar::workdir leakage]
set includes [join [lmap file [osamar::netlists {bitcell bitcol wdrv sense}] {string cat ".include \"$file\""}] \n]
foreach name $names {
    set text [read [set file [open [file join $here $name.sp]]]]
    close $file
    set lines [split $text \n]
    set body [lmap line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        set line
    }]
    set deck "[lindex $lines 0]\n[osamar::header]\n$includes\n.param vdd=1.32\n.temp 85\n[join $body \n]"
    set path [file join $dir $name.sp]
    set file [open $path w]
    puts $file $deck
    close $file
    puts "== $name"
    foreach {- line} [regexp -all -inline -line {^(\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*)$} [osamar::ngspice $path]] {
        puts [string trim $line]
    }
}
