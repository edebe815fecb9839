# ngspice set-up for the benches, under signoff or alone

namespace eval osamar {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # corners of the specification, for runs outside signoff
    variable corners {
        tt {process tt vdd 1.20 temp 27  res typ cap typ}
        ss {process ss vdd 1.08 temp -40 res wcs cap wcs}
        ff {process ff vdd 1.32 temp 85  res bcs cap bcs}
        sf {process sf vdd 1.08 temp -40 res typ cap typ}
        fs {process fs vdd 1.08 temp 85  res typ cap typ}
    }
}

proc osamar::condition {} {
    variable corners
    if {[info exists ::env(SIGNOFF_CORNER)]} {
        return [dict create corner $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
                    vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) seed $::env(SIGNOFF_SEED)]
    }
    set name [expr {[info exists ::env(CORNER)] ? $::env(CORNER) : "tt"}]
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    return [dict merge [dict get $corners $name] [dict create corner $name seed ""]]
}

# model cards, with the corner's .temp and vdd left out because each bench sets its own
proc osamar::header {{mismatch 0}} {
    variable corners
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        set text [read [set file [open $::env(SIGNOFF_HEADER)]]]
        close $file
    } else {
        set condition [condition]
        set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
        set corner [dict get $corners [dict get $condition corner]]
        set process [dict get $corner process]
        set end [expr {$mismatch ? "_mismatch" : ""}]
        set seed [expr {[info exists ::env(SEED)] ? $::env(SEED) : 1}]
        set text ""
        append text ".lib $models/cornerMOSlv.lib mos_$process$end\n"
        append text ".lib $models/cornerRES.lib res_[dict get $corner res]$end\n"
        append text ".lib $models/cornerCAP.lib cap_[dict get $corner cap]$end\n"
        append text ".option seed=$seed method=gear\n"
    }
    set kept {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.(temp\s|param\s+vdd\s*=)} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc osamar::netlists {cells} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return [list $::env(SIGNOFF_NETLIST)]
    }
    set files {}
    foreach cell $cells {
        set path [file join $root build netlist $cell.spice]
        if {![file exists $path]} {
            error "no netlist $path: run make netlist"
        }
        lappend files $path
    }
    return $files
}

proc osamar::workdir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set dir [file join $::env(SIGNOFF_DIR) $name]
    } else {
        set condition [condition]
        set dir [file join $root build runs $name-[dict get $condition corner]]
    }
    file mkdir $dir
    return $dir
}

proc osamar::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# written aside and renamed, ending in a newline; returns the path
proc osamar::write_text {path text} {
    if {[string index $text end] ne "\n"} {
        append text \n
    }
    set file [open $path.tmp w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.tmp $path
    return $path
}

# VWWL's rail from the level generator to the rows, in four sections of its wire
proc osamar::vwwl_rail {from to} {
    set text ""
    set previous $from
    foreach section {1 2 3 4} {
        set node [expr {$section < 4 ? "vwwl_rail$section" : $to}]
        append text "rrail$section $previous $node 1.03\nxcw_rail$section $node 0 cparasitic c=2f\n"
        set previous $node
    }
    return $text
}

# ngspice's start-up file, which signoff provides in its own runs
proc osamar::spiceinit {} {
    variable root
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set dir [file join $root build spiceinit]
    file mkdir $dir
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    # written aside and renamed, so that a run of another process never reads it half written
    set path [file join $dir .spiceinit]
    set file [open $path.[pid] w]
    puts $file "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach model [lsort [glob -directory $osdi *.osdi]] {
        puts $file "osdi $model"
    }
    close $file
    file rename -force $path.[pid] $path
    set ::env(SPICE_USERINIT_DIR) $dir
    set ::env(PDK) ihp-sg13g2
}

# run a deck in batch mode; any error line voids the run
proc osamar::ngspice {deck} {
    spiceinit
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [read [set file [open $log]]]
    close $file
    check_run $deck $text [expr {$status ? $message : ""}]
    return $text
}

# any error line voids a run, as does a failed exit (failure, its message)
proc osamar::check_run {deck text failure} {
    set bad [regexp -all -inline -line -nocase {^.*(error|timestep too small|aborted|no such vector|failed!).*$} $text]
    if {$failure ne "" || [llength $bad]} {
        error "ngspice failed on $deck: [lindex [concat $bad [list $failure]] 0]"
    }
}

# name = value lines of a log, as a dict; a name printed twice keeps its last value
proc osamar::values {text} {
    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $text] {
        if {![string is double -strict $value]} {
            error "garbled value of $name: $value"
        }
        dict set found [string tolower $name] $value
    }
    return $found
}

proc osamar::need {values name} {
    if {![dict exists $values $name]} {
        error "no value of $name was printed"
    }
    return [dict get $values $name]
}

# an interactive ngspice session, for searches that decide their next step from results
proc osamar::session {deck} {
    spiceinit
    set log [open [file rootname $deck].log w]
    set chan [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $chan -buffering line
    set session [dict create chan $chan log $log count 0]
    command session echo
    return $session
}

# one command, answered with its output lines; an error line ends the run
proc osamar::command {sessionName text} {
    upvar 1 $sessionName session
    set chan [dict get $session chan]
    set log [dict get $session log]
    set marker "@@done[dict incr session count]"
    puts $chan $text
    puts $chan "echo $marker"
    set lines {}
    set failure ""
    while {1} {
        if {[gets $chan line] < 0} {
            error "ngspice ended during: [string range $text 0 80]"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        if {$failure eq "" && [regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!} $line]} {
            set failure $line
        }
        lappend lines $line
    }

    # read up to the marker first, so that a caller that catches the error can go on
    if {$failure ne ""} {
        error "ngspice: $failure (during [string range $text 0 80])"
    }
    return $lines
}

proc osamar::finish {sessionName} {
    upvar 1 $sessionName session
    set chan [dict get $session chan]
    puts $chan quit
    flush $chan
    while {[gets $chan line] >= 0} {}
    catch {close $chan}
    close [dict get $session log]
}
