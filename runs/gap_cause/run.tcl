# the control bench at one crossing on edited copies of its column, for the fall of WWL14
# usage, from the project's root:
#   tclsh runs/gap_cause/run.tcl RUN OUT                every variant, into OUT/result.txt
#   tclsh runs/gap_cause/run.tcl RUN OUT VARIANT ...    chosen variants, printed only
# RUN is the folder that signoff sim left (--out) after the ctrl bench on the extracted column.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tcl kit.tcl]

set variants {
    extracted        {the extracted column as signoff ran it}
    wwl_grounded     {every capacitor on a WWL moved to VSS, value kept on each WWL end}
    wwl_unloaded     {every capacitor on a WWL removed}
    no_diffusion     {ad, as, pd and ps removed from the extracted devices}
    schematic_bare   {schematic column as signoff --schematic reads it (build/lvs/bitcol.spice)}
    schematic_wires  {schematic column with its typed wires (build/netlist/bitcol.spice)}
}
set figures {w_high w_t90 w_t50 w_t20 t_latch_open wwl_to_latch_ps}

# the measures of WWL14's fall, placed after the deck's own transient
set measures {
meas tran w_high find v(xdut.wwl14) at=19.9n
meas tran w_vdd find v(vdd) at=1n
let w90 = 0.9 * w_high
let w50 = 0.5 * w_high
let w20 = 0.2 * w_vdd
meas tran w_t90 when v(xdut.wwl14)=$&w90 fall=1 from=19n
meas tran w_t50 when v(xdut.wwl14)=$&w50 fall=1 from=19n
meas tran w_t20 when v(xdut.wwl14)=$&w20 fall=1 from=19n
}

proc bench_files {run} {
    set decks [glob -nocomplain [file join $run spec ctrl * run.sp]]
    if {[llength $decks] != 1} {
        error "expected one ctrl deck under $run/spec/ctrl, found [llength $decks]"
    }
    set deck [lindex $decks 0]
    set cells [file join [file dirname $deck] cells.spice]
    if {![regexp -line {^\* bitcol, extracted} [osamar::read_text $cells]]} {
        error "$cells does not hold the extracted column"
    }
    list $deck $cells
}

# the cells netlist as the text before, of and after the bitcol subcircuit
proc split_column {text} {
    set first [string first "* bitcol, extracted" $text]
    set last [string first ".ends bitcol" $text]
    if {$first < 0 || $last < $first} {
        error "no extracted bitcol subcircuit"
    }
    set last [expr {$last + [string length ".ends bitcol"]}]
    list [string range $text 0 $first-1] [string range $text $first $last] \
        [string range $text $last+1 end]
}

proc wordline {net} {
    regexp {^WWL[0-9]+$} $net
}

proc edit_capacitors {column mode} {
    set lines {}
    set changed 0
    foreach line [split $column \n] {
        if {![regexp {^(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line - name plus minus value]} {
            lappend lines $line
            continue
        }
        set ends {}
        foreach net [list $plus $minus] {
            if {[wordline $net]} {
                lappend ends $net
            }
        }
        if {![llength $ends]} {
            lappend lines $line
            continue
        }
        incr changed
        if {$mode eq "ground"} {
            foreach net $ends {
                lappend lines "${name}_$net $net VSS $value"
            }
        }
    }
    if {!$changed} {
        error "no capacitor on a WWL"
    }
    join $lines \n
}

proc strip_diffusion {column} {
    set lines {}
    set changed 0
    foreach line [split $column \n] {
        if {[string match X* $line]} {
            set stripped [regsub -all {\s+(ad|as|pd|ps)=\S+} $line ""]
            if {$stripped ne $line} {
                incr changed
            }
            set line $stripped
        }
        lappend lines $line
    }
    if {!$changed} {
        error "no device with ad, as, pd or ps"
    }
    join $lines \n
}

proc schematic_column {column_file} {
    global root
    set text "* bitcol, schematic from $column_file\n"
    foreach path [list [file join $root build netlist bitcell.spice] [file join $root $column_file]] {
        append text [osamar::read_text $path] \n
    }
    return $text
}

proc column {variant original} {
    switch -- $variant {
        extracted { return $original }
        wwl_grounded { return [edit_capacitors $original ground] }
        wwl_unloaded { return [edit_capacitors $original remove] }
        no_diffusion { return [strip_diffusion $original] }
        schematic_bare { return [schematic_column build/lvs/bitcol.spice] }
        schematic_wires { return [schematic_column build/netlist/bitcol.spice] }
    }
    error "unknown variant $variant"
}

proc deck {text cells} {
    global measures
    set count [regsub -line {^\.include cells\.spice$} $text ".include $cells" text]
    incr count [regsub -line {^(\.save .*)$} $text {\1 v(xdut.wwe)} text]
    set added [string map {& \\& \\ \\\\} [string trim $measures]]
    incr count [regsub -line {^(tran .*)$} $text "\\1\n$added" text]
    if {$count != 3} {
        error "the deck's include, save or tran line was not found"
    }
    return $text
}

proc run_variant {variant deck_text cells_text out} {
    lassign [split_column $cells_text] before original after
    set dir [file join $out $variant]
    file delete -force $dir
    file mkdir $dir
    set cells [osamar::write_text [file join $dir cells.spice] $before[column $variant $original]$after]
    set deck [osamar::write_text [file join $dir run.sp] [deck $deck_text $cells]]

    set start [clock seconds]
    set values [osamar::values [osamar::ngspice $deck]]
    set result [dict create minutes [expr {([clock seconds] - $start) / 60.0}]]
    foreach figure $::figures {
        dict set result $figure [osamar::need $values $figure]
    }
    return $result
}

proc row {variant result} {
    set ns [lmap figure {w_t90 w_t50 w_t20 t_latch_open} {expr {[dict get $result $figure] * 1e9}}]
    format "%-16s %6.3f  %s  %7.2f" $variant [dict get $result w_high] \
        [join [lmap time $ns {format %7.3f $time}] "  "] [dict get $result wwl_to_latch_ps]
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh runs/gap_cause/run.tcl RUN OUT ?VARIANT ...?"
    exit 2
}
lassign $argv run out
set run [file normalize $run]
set out [file normalize $out]
set chosen [lrange $argv 2 end]
set record [expr {![llength $chosen]}]
if {$record} {
    set chosen [dict keys $variants]
}
foreach variant $chosen {
    if {![dict exists $variants $variant]} {
        error "unknown variant $variant: [dict keys $variants]"
    }
}
lassign [bench_files $run] deck_path cells_path
set deck_text [osamar::read_text $deck_path]
set cells_text [osamar::read_text $cells_path]
file mkdir $out

# read before the runs, since they take minutes
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain] ne ""} {
    append commit " with changes in the working tree"
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set heading "variant          w_high  w_t90    w_t50    w_t20    latch    wwl_to_latch_ps"
puts $heading
set rows {}
foreach variant $chosen {
    set result [run_variant $variant $deck_text $cells_text $out]
    lappend rows [row $variant $result]
    puts "[lindex $rows end]   ([format %.1f [dict get $result minutes]] min)"
}

if {$record} {
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]
    set text "# tclsh runs/gap_cause/run.tcl $run $out\n"
    append text "# $date, commit $commit, $version\n"
    append text "# deck $deck_path\n"
    append text "# w_high in V, times in ns\n"
    append text "$heading\n[join $rows \n]"
    osamar::write_text [file join $out result.txt] $text
}
