# usage, from the project's root after make netlist and signoff extract:
#   tclsh runs/pex/run.tcl corner CORNER RESULT
#   tclsh runs/pex/run.tcl report CORNER...

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl kit.tcl]
source [file join $root tcl sequence.tcl]
source [file join $root tcl pex.tcl]

set period 20.0
set build [file join $root build pex]

# The WWL level is the fused code of the func bench at each corner.
set codes {tt 4 ss 6 ff 3 sf 5 fs 3}

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_file {path text} {
    set file [open $path.tmp w]
    puts -nonewline $file $text
    close $file
    file rename -force $path.tmp $path
}

proc deck {corner vdd temp code cycles} {
    global root period
    set extracted [file join $root build extracted bitcol.spice]
    if {![file exists $extracted]} {
        error "no $extracted: run signoff extract signoff/osamar.toml bitcol"
    }
    set vwwl [expr {(0.72 + 0.03 * $code) * $vdd}]
    set count [llength $cycles]
    set stop [expr {$count * $period + 10}]

    set text "* extracted column, its write driver and sense stage at $corner, code $code\n"
    append text "[osamar::header]\n.include \"$extracted\"\n"
    foreach cell {wdrv sense} {
        append text ".include \"[lindex [osamar::netlists $cell] 0]\"\n"
    }
    append text ".param vsup=$vdd\n.temp $temp\n.options method=gear rshunt=1e12\n"
    append text "vsup vdd 0 {vsup}\n"

    # column, write driver, sense stage and the next stage on Q
    set wordlines [lmap row [osamar::indices 16] {string cat wwl$row}]
    lappend wordlines {*}[lmap row [osamar::indices 16] {string cat rwl$row}]
    append text "xcol [join $wordlines] wbl wblb rbl vdd 0 bitcol\n"
    append text "xwd pchb wen d wbl wblb vdd 0 wdrv\n"
    append text "xsa pchb qle rbldn rbl q vdd 0 sense\n"
    append text "vload vddl 0 {vsup}\n"
    append text "xqp qn q vddl vddl sg13_lv_pmos w=0.3u l=0.13u\nxqn qn q 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
    append text "xqw q 0 cparasitic c=5f\n"

    # control from the precharge and access phases of ctrl: precharge in the first half of
    # each cycle, wordlines and enables in the second, with 0.5 ns between them
    set waves [dict create pchb {} wen {} qle {} d {}]
    foreach name $wordlines {
        dict set waves $name {}
    }
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind row value
        set start [expr {$index * $period}]
        set on [expr {$start + 10.5}]
        set off [expr {$start + 19.5}]
        dict lappend waves pchb [expr {$start + 0.5}] 0 [expr {$start + 10}] {{vsup}}
        if {$kind eq "write"} {
            dict lappend waves d [expr {$start + 2}] [expr {$value ? "{vsup}" : 0}]
            dict lappend waves wen $on {{vsup}} $off 0
            dict lappend waves wwl$row $on {{vwwl}} $off 0
        } else {
            dict lappend waves qle $on {{vsup}} $off 0
            dict lappend waves rwl$row $on {{vsup}} $off 0
        }
        incr index
    }
    append text ".param vwwl=$vwwl\n"
    dict for {name changes} $waves {
        set first [expr {$name eq "pchb" ? "{vsup}" : 0}]
        append text "v_$name ${name}_s 0 [osamar::pwl $first $changes]\nr_$name ${name}_s $name 500\n"
    }
    append text "v_rbldn rbldn 0 0\n"

    # every other cell holds 0
    set ic {}
    for {set row 0} {$row < 16} {incr row} {
        lappend ic "v(xcol.q$row)=0" "v(xcol.qb$row)={vsup}"
    }
    lappend ic "v(xsa.qs)=0"
    append text ".ic [join $ic "\n+ "]\n"
    append text ".save v(q) [join [lmap row [osamar::indices 16] {string cat v(rwl$row)}]]\n"

    append text ".control\ntran 0.01n [format %gn $stop] 0 0.02n\n"
    set previous {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind row value
        if {$kind eq "read"} {
            set start [expr {$index * $period}]
            foreach check {a p} time [list [expr {$start + 19.4}] [expr {$start + 29}]] {
                append text "meas tran r${index}_$check find v(q) at=[format %gn $time]\n"
            }
            if {$value == 0 && $previous == 1} {
                set from [format %gn $start]
                append text "meas tran t$index trig v(rwl$row) val=[expr {$vdd / 2}] rise=1 td=$from "
                append text "targ v(q) val=[expr {$vdd / 2}] fall=1 td=$from\n"
            }
            set previous $value
        }
        incr index
    }
    append text "rusage totanalysis traniter accept rejected\n.endc\n.end\n"
    return $text
}

proc run_corner {corner result} {
    global codes build
    if {![dict exists $codes $corner]} {
        error "unknown corner '$corner'"
    }
    set ::env(CORNER) $corner
    set condition [osamar::condition]
    set vdd [dict get $condition vdd]
    set temp [dict get $condition temp]
    set code [dict get $codes $corner]
    set cycles [osamar::pex_cycles 16]

    file mkdir $build
    set path [file join $build $corner.sp]
    write_file $path [deck $corner $vdd $temp $code $cycles]
    set start [clock milliseconds]
    set log [osamar::ngspice $path]
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
    set score [osamar::pex_score [osamar::values $log] $vdd $cycles]

    set text "corner = $corner\nvdd = $vdd\ntemp = $temp\ncode = $code\n"
    append text "bits_ok = [dict get $score bits_ok]\nreads = [dict get $score reads]\n"
    append text "slowest_row = [dict get $score slowest_row]\nt_read_ns = [format %.4f [dict get $score read_ns]]\n"
    append text "minutes = [format %.2f $minutes]\n"
    foreach {label name} {{Transient iterations} iterations \
                          {Accepted timepoints} accepted {Rejected timepoints} rejected} {
        if {[regexp -line "^$label = (\\S+)" $log - figure]} {
            append text "$name = $figure\n"
        }
    }
    foreach miss [dict get $score misses] {
        append text "miss: $miss\n"
    }
    write_file $result $text
    puts -nonewline $text
}

# one table of every corner; fails unless every corner read every bit right
proc report {corners} {
    global root build
    if {![llength $corners]} {
        error "no corner to report"
    }
    set text "corner vdd temp code bits_ok reads slowest_row t_read_ns minutes\n"
    set failed {}
    foreach corner $corners {
        set values [osamar::values [read_file [file join $build $corner.txt]]]
        set row $corner
        foreach name {vdd temp code bits_ok reads slowest_row t_read_ns minutes} {
            lappend row [osamar::need $values $name]
        }
        append text "[join $row { }]\n"
        if {[dict get $values bits_ok] != [dict get $values reads]} {
            lappend failed $corner
        }
    }
    write_file [file join $root runs pex result.txt] $text
    puts -nonewline $text
    if {[llength $failed]} {
        error "reads missed at [join $failed {, }]"
    }
}

set usage "usage: run.tcl corner CORNER RESULT | report CORNER..."
switch -exact -- [lindex $argv 0] {
    corner {
        if {[llength $argv] != 3} {
            error $usage
        }
        run_corner [lindex $argv 1] [lindex $argv 2]
    }
    report {
        report [lrange $argv 1 end]
    }
    default {
        error $usage
    }
}
