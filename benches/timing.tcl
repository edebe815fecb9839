# usage, from the project's root after make netlist:
#   tclsh benches/timing.tcl RESULT CORNER...

set here [file dirname [file normalize [info script]]]
foreach name {kit sequence timing} {
    source [file join $here .. tcl $name.tcl]
}

# every bit of each group moves at once and every latch output is read
set groups {
    A {a0 a1 a2 a3}
    WE {we}
    RE {re}
    BWE {bwe0 bwe1}
    D {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15}
    TCODE {tc0 tc1 tc2}
}
set outputs {
    a0 al0 a1 al1 a2 al2 a3 al3 we xctrl.wel re xctrl.rel bwe0 xctrl.bwe0l bwe1 xctrl.bwe1l
    tc0 tl0 tc1 tl1 tc2 tl2
}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend outputs d$bit dl$bit
}

# CLK falls at 2.5 ns (set-up cycle) and 22.5 ns (hold cycle), 50 MHz, 100 ps edges
set first_fall 2.5e-9
set period 20e-9
set edge 0.1e-9
set search_low -1e-9
set search_high 1e-9
set resolution 10e-12
set step_limit 0.5n
set check_limit 0.02n

# The latch races are resolved from 0.3 ns before to 0.8 ns after each clock fall. A 0.5 ns
# step limit there read a set-up 75 ps off at ss, so the search deck holds its steps to 10 ps
# in those windows by the corners of a dummy source. A search at a 20 ps limit found the same
# brackets at ss and ff.
set race_window {-0.3e-9 0.8e-9}
set race_step 10e-12

# In the rise run every group's set-up edge rises and its hold edge falls, and in the fall
# run the opposite, except RE, which moves against WE so that the two never capture high in
# the same cycle.
proc setup_edge {group run} {
    expr {($group eq "RE") == ($run eq "rise") ? "fall" : "rise"}
}

proc other {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

# search names: "setup A rise" is A's rising set-up edge
proc edge_names {} {
    global groups
    set names {}
    foreach kind {setup hold} {
        foreach group [dict keys $groups] {
            foreach edge {rise fall} {
                lappend names "$kind $group $edge"
            }
        }
    }
    return $names
}

# the run that holds an edge: set-up edges in their own run, hold edges in the other
proc run_of {name} {
    lassign $name kind group edge
    foreach run {rise fall} {
        set moving [setup_edge $group $run]
        if {$kind eq "hold"} {
            set moving [other $moving]
        }
        if {$moving eq $edge} {
            return $run
        }
    }
}

proc deck {run offsets vdd temp step_limit} {
    global groups outputs first_fall period edge race_window race_step
    set second_fall [expr {$first_fall + $period}]
    set stop [expr {$second_fall + $period / 2}]
    set text "* timing: set-up and hold of ctrl's input latches, $run run\n[osamar::header]\n"
    foreach cell {ctrl rowdec wwlgen wdrv} {
        append text ".include \"[lindex [osamar::netlists $cell] 0]\"\n"
    }
    append text ".param vsup=$vdd\n.temp $temp\n"
    append text ".options method=gear klu rshunt=1e12 reltol=1e-4\n"
    append text "vsup vdd 0 {vsup}\n"

    # clock and enable through 500 ohm
    set half [expr {$edge / 2}]
    set points [list 0 {{vsup}}]
    foreach fall [list $first_fall $second_fall] {
        set rise [expr {$fall + $period / 2}]
        lappend points [expr {$fall - $half}] {{vsup}} [expr {$fall + $half}] 0 [expr {$rise - $half}] 0 [expr {$rise + $half}] {{vsup}}
    }
    append text "vclk clk_s 0 pwl([join $points])\nrclk clk_s clk 500\n"
    append text "ven en_s 0 {vsup}\nren en_s en 500\n"

    # step grid over the races
    set points {}
    set level 0
    foreach fall [list $first_fall $second_fall] {
        lassign $race_window from to
        for {set time [expr {$fall + $from}]} {$time <= $fall + $to} {set time [expr {$time + $race_step}]} {
            lappend points [format %.5g $time] [set level [expr {1 - $level}]]m
        }
    }
    append text "vgrid grid 0 pwl(0 0 [join $points])\n"
    append text "ibias vdd ibias 5u\nrbias vdd ibias 50meg\n"

    # each group from its own source, a set-up edge at the first fall and a hold edge at the
    # second; the edge times are the midpoints of the source's ramps
    dict for {group pins} $groups {
        set rising [expr {[setup_edge $group $run] eq "rise"}]
        set from [expr {$rising ? 0 : "{vsup}"}]
        set to [expr {$rising ? "{vsup}" : 0}]
        set setup [expr {$first_fall - [dict get $offsets "setup $group [setup_edge $group $run]"]}]
        set hold [expr {$second_fall + [dict get $offsets "hold $group [other [setup_edge $group $run]]"]}]
        set points [list 0 $from [expr {$setup - $half}] $from [expr {$setup + $half}] $to \
                        [expr {$hold - $half}] $to [expr {$hold + $half}] $from]
        set source [string tolower $group]
        append text "v$source ${source}_s 0 pwl([join $points])\n"
        foreach pin $pins {
            append text "r$pin ${source}_s $pin 500\n"
        }
    }

    # ctrl, its level generator on the rail as in the macro, and the row decoder
    set data [lmap bit [osamar::indices 16] {string cat d$bit}]
    set latched [lmap bit [osamar::indices 16] {string cat dl$bit}]
    append text "xctrl clk en a0 a1 a2 a3 we re bwe0 bwe1 [join $data] tc0 tc1 tc2 al0 al1 al2 al3 [join $latched]\n"
    append text "+ tl0 tl1 tl2 pchb wwe rwe wen0 wen1 qle rbldn vdd 0 ctrl\n"
    append text "xgen en ibias tl0 tl1 tl2 vwwl_gen vwwl vdd 0 wwlgen\n"
    append text [osamar::vwwl_rail vwwl_gen vwwl]
    set write_lines [lmap row [osamar::indices 16] {string cat wwl$row}]
    set read_lines [lmap row [osamar::indices 16] {string cat rwl$row}]
    append text "xrow al0 al1 al2 al3 wwe rwe vwwl [join $write_lines] [join $read_lines] vdd 0 rowdec\n"

    # Each row carries the gates of its 16 cells as one kit NMOS of their summed width
    # (two 0.2 um access devices a cell on WWL, one 0.2 um read device on RWL) and its
    # wire as extracted (1.56 and 0.95 fF a cell).
    foreach row [osamar::indices 16] {
        append text "xgw$row 0 wwl$row 0 0 sg13_lv_nmos w=6.4u l=0.13u\nxcw$row wwl$row 0 cparasitic c=25f\n"
        append text "xgr$row 0 rwl$row 0 0 sg13_lv_nmos w=3.2u l=0.13u\nxcr$row rwl$row 0 cparasitic c=15.2f\n"
    }

    # Write drivers on DL, WEN and PCHB with their bitlines, as in the macro. The sense
    # stages hang only on PCHB, QLE and RBLDN, which lie outside the latches' clock path,
    # and are left out because they were a third of the deck's devices.
    foreach column [osamar::indices 16] {
        set enable [expr {$column < 8 ? "wen0" : "wen1"}]
        append text "xwd$column pchb $enable dl$column wbl$column wblb$column vdd 0 wdrv\n"
        append text "xcb$column wbl$column 0 cparasitic c=15f\nxcbb$column wblb$column 0 cparasitic c=15f\n"
        append text "xcdl$column dl$column 0 cparasitic c=5f\n"
    }
    foreach {node farad} {pchb 20f qle 10f rbldn 10f wen0 5f wen1 5f wwe 5f rwe 5f} {
        append text "xcw_$node $node 0 cparasitic c=$farad\n"
    }

    # every latch output at the end of each access phase
    set saved [lmap {pin node} $outputs {string cat v($node)}]
    append text ".save [join $saved]\n"
    append text ".control\ntran 0.1n [format %.4gn [expr {$stop * 1e9}]] 0 $step_limit\n"
    foreach cycle {setup hold} fall [list $first_fall $second_fall] {
        set at [format %.4gn [expr {($fall + $period / 2 - 0.1e-9) * 1e9}]]
        foreach {pin node} $outputs {
            append text "meas tran ${cycle}_$pin find v($node) at=$at\n"
        }
    }
    append text "rusage totiter\n.endc\n.end\n"
    return $text
}

# Each group is searched in decks of its own, with every other group's edges 2 ns from the
# clock, because one input's capture moves another's: with all groups near their edges in one
# deck, the set-up of WE at ff and of RE at ss failed a check of their brackets.
set quiet 2e-9

# every deck of a step at once, at most jobs ngspice runs at a time (one thread each)
proc run_decks {decks jobs} {
    global deck_texts deck_status running
    osamar::spiceinit
    set queue $decks
    set running 0
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue deck]
            set chan [open "|ngspice -b [list $deck] 2>@1" r]
            fconfigure $chan -blocking 0
            set deck_texts($deck) ""
            fileevent $chan readable [list deck_output $chan $deck]
            incr running
        }
        vwait running
    }
    set texts [dict create]
    foreach deck $decks {
        set text $deck_texts($deck)
        set file [open [file rootname $deck].log w]
        puts -nonewline $file $text
        close $file
        osamar::check_run $deck $text $deck_status($deck)
        dict set texts $deck $text
    }
    return $texts
}

proc deck_output {chan deck} {
    global deck_texts deck_status running
    append deck_texts($deck) [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set deck_status($deck) [expr {[catch {close $chan} message] ? $message : ""}]
        incr running -1
    }
}

# the two runs of each group in one search step
proc run_step {dir vdd temp step_limit trials} {
    global groups step quiet
    incr step
    set decks {}
    foreach group [dict keys $groups] {
        set offsets [dict create]
        foreach name [edge_names] {
            dict set offsets $name [expr {[lindex $name 1] eq $group ? [dict get $trials $name] : $quiet}]
        }
        foreach run {rise fall} {
            set path [file join $dir ${run}_${step}_$group.sp]
            set file [open $path w]
            puts -nonewline $file [deck $run $offsets $vdd $temp $step_limit]
            close $file
            lappend decks $path
        }
    }
    set jobs [expr {[info exists ::env(TIMING_JOBS)] ? $::env(TIMING_JOBS) : 6}]
    set texts [run_decks $decks $jobs]
    set results [dict create]
    foreach name [edge_names] {
        lassign $name kind group edge
        set run [run_of $name]
        set values [osamar::values [dict get $texts [file join $dir ${run}_${step}_$group.sp]]]
        set captured [expr {[setup_edge $group $run] eq "rise"}]
        set expected [dict create]
        foreach pin [dict get $groups $group] {
            dict set expected ${kind}_$pin $captured
        }
        dict set results $name [osamar::capture_passed $values $expected $vdd]
    }
    return $results
}

# processor seconds of the finished ngspice runs
proc child_seconds {} {
    set file [open /proc/self/stat]
    set fields [split [lindex [split [read $file] )] 1]]
    close $file
    expr {([lindex $fields 14] + [lindex $fields 15]) / 100.0}
}

proc main {result corners} {
    global groups search_low search_high resolution step step_limit check_limit quiet
    if {$corners eq {}} {
        error "usage: timing.tcl RESULT CORNER..."
    }
    set lines {}
    foreach corner $corners {
        set ::env(CORNER) $corner
        set condition [osamar::condition]
        set vdd [dict get $condition vdd]
        set temp [dict get $condition temp]
        set dir [osamar::workdir timing]
        set step 0
        set start [clock seconds]
        set processor [child_seconds]
        set brackets [osamar::edge_search [edge_names] $search_low $search_high $resolution \
                          [list run_step $dir $vdd $temp $step_limit]]
        dict for {name bracket} $brackets {
            puts "$corner $name: fails at [format %.1f [expr {[lindex $bracket 0] * 1e12}]] ps,\
                passes at [format %.1f [expr {[lindex $bracket 1] * 1e12}]] ps"
        }

        # Every final bracket, widened by the resolution on each side, again with a finer step
        # limit, which must still fail at its low end and pass at its high end.
        foreach end {0 1} sign {-1 1} {
            set trials [dict map {name bracket} $brackets {expr {[lindex $bracket $end] + $sign * $resolution}}]
            dict for {name passed} [run_step $dir $vdd $temp $check_limit $trials] {
                if {$passed != $end} {
                    error "$corner: $name [expr {$passed ? "passes" : "fails"}] at\
                        [format %.1f [expr {[dict get $trials $name] * 1e12}]] ps with a $check_limit step limit"
                }
            }
        }
        set seconds [expr {[clock seconds] - $start}]
        set used [expr {[child_seconds] - $processor}]
        set runs [expr {2 * [dict size $groups] * $step}]
        puts "$corner: $runs ngspice runs, $seconds s, [format %.0f $used] processor s"
        lappend lines [list corner $corner vdd $vdd temp $temp runs $runs seconds $seconds processor $used]

        foreach group [dict keys $groups] {
            set row [list $group]
            foreach kind {setup hold} {
                set offsets [dict create]
                foreach edge {rise fall} {
                    dict set offsets $edge [lindex [dict get $brackets "$kind $group $edge"] 1]
                }
                lassign [osamar::worst_edge $offsets] edge offset
                lappend row $kind [dict get $offsets rise] [dict get $offsets fall] $edge $offset
            }
            lappend lines $row
            puts [format "%-6s set-up %7.1f ps (%s), hold %7.1f ps (%s)" $group \
                      [expr {[lindex $row 5] * 1e12}] [lindex $row 4] [expr {[lindex $row 10] * 1e12}] [lindex $row 9]]
        }
    }

    set text "# set-up and hold of ctrl's input latches, written by benches/timing.tcl; schematic netlists\n"
    append text "# offsets from the data edge's midpoint to CLK falling's midpoint at the sources, each\n"
    append text "# through 500 ohm with 100 ps ramps; the first passing offset of a bisection to\n"
    append text "# [format %.1f [expr {($search_high - $search_low) / 2.0 ** ceil(log(($search_high - $search_low) / $resolution) / log(2)) * 1e12}]] ps;\
        a positive hold is needed after CLK falls, a negative set-up is allowed after it;\n"
    append text "# the search at a $step_limit time-step limit, each final bracket widened by\n"
    append text "# [format %.0f [expr {$resolution * 1e12}]] ps on each side and checked again at $check_limit;\n"
    append text "# each group in decks of its own, the other groups' edges [format %.0f [expr {$quiet * 1e9}]] ns from CLK falling\n"
    foreach line $lines {
        if {[lindex $line 0] eq "corner"} {
            dict with line {
                append text "\n$corner ($vdd V, $temp C): $runs runs, $seconds s, [format %.0f $processor] processor s\n"
            }
            append text [format "%-6s %9s %9s %9s %9s %9s %9s\n" group setup_rise setup_fall setup_ps hold_rise hold_fall hold_ps]
            continue
        }
        lassign $line group - setup_rise setup_fall - setup - hold_rise hold_fall - hold
        append text [format "%-6s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f\n" $group \
                         {*}[lmap value [list $setup_rise $setup_fall $setup $hold_rise $hold_fall $hold] {expr {$value * 1e12}}]]
    }
    set file [open $result w]
    puts -nonewline $file $text
    close $file
    puts -nonewline $text
}

if {[file normalize $argv0] eq [file normalize [info script]]
    && [catch {main [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr "timing: $message"
    exit 1
}
