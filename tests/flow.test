package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]

# Cases: flow_drc_iter1.rpt is the router's report after one iteration (detailed_route
# -droute_end_iter 1 on the flow's 5_1_grt.odb of the sequencer); flow_route.log holds the
# count and antenna lines of a whole run's 5_2_route.log; flow_drc.lyrdb and flow_sta_slow.log
# are a whole run's 6_drc.lyrdb and slow-corner timing log. The _cut, _garbled, _block and
# _no_ cases are those files cut or edited, and the flow_sta_*.txt files are typed.
proc case {name} {
    file join $::here cases $name
}

test route-report-known {43 violations after the first iteration} -body {
    osamar::route_report [case flow_drc_iter1.rpt]
} -result 43

test route-report-cut {a violation without its box fails} -body {
    osamar::route_report [case flow_drc_cut.rpt]
} -returnCodes error -match glob -result {*the last violation is cut short}

test route-report-garbled {a box without its comma fails} -body {
    osamar::route_report [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*garbled line*72.5800 108.0400*}

test route-report-missing {a missing report fails} -body {
    osamar::route_report [case flow_drc_absent.rpt]
} -returnCodes error -match glob -result {cannot read *flow_drc_absent.rpt}

test route-log-last {the last count of the router and the antenna check} -body {
    osamar::route_log [case flow_route.log]
} -result {route 0 antenna_nets 0 antenna_pins 0}

test route-log-no-antenna {a log without the antenna check fails} -body {
    osamar::route_log [case flow_route_no_antenna.log]
} -returnCodes error -match glob -result {*no antenna check}

test route-log-no-count {a log without the router's count fails} -body {
    osamar::route_log [case flow_drc_iter1.rpt]
} -returnCodes error -match glob -result {*no count of routing violations}

test drc-chip-density {the clean run's items are all chip-level density rules} -body {
    set result [osamar::drc_database [case flow_drc.lyrdb]]
    list [osamar::count_items [dict get $result block]] [osamar::count_items [dict get $result chip]] \
        [dict exists [dict get $result chip] M3Fil.h/k]
} -result {0 15 1}

test drc-block {a spacing error counts against the block} -body {
    set result [osamar::drc_database [case flow_drc_block.lyrdb]]
    list [dict get $result block] [osamar::count_items [dict get $result chip]]
} -result {{M2.b 1} 15}

test drc-cut {a database cut in half fails} -body {
    osamar::drc_database [case flow_drc_cut.lyrdb]
} -returnCodes error -match glob -result {*not a whole report database}

test drc-missing {a missing database fails} -body {
    osamar::drc_database [case flow_drc_absent.lyrdb]
} -returnCodes error -match glob -result {cannot read *}

test sta-known {the slow corner of a whole run: hold is the worse} -body {
    osamar::sta_log [case flow_sta_slow.log]
} -result {max 3.281 min 0.706 worst 0.706}

test sta-setup-worse {setup the worse} -body {
    dict get [osamar::sta_log [case flow_sta_setup_worse.txt]] worst
} -result 0.1

test sta-negative {a negative setup slack is the worst, not the one nearest zero} -body {
    dict get [osamar::sta_log [case flow_sta_negative.txt]] worst
} -result -0.25

test sta-unconstrained {an unconstrained endpoint fails} -body {
    osamar::sta_log [case flow_sta_unconstrained.txt]
} -returnCodes error -match glob -result {*There are 4 unconstrained endpoints.*}

test sta-no-hold {a log without the hold slack fails} -body {
    osamar::sta_log [case flow_sta_no_hold.txt]
} -returnCodes error -match glob -result {*0 worst min slacks}

test sta-infinite {an infinite slack, as with nothing timed, fails} -body {
    osamar::sta_log [case flow_sta_inf.txt]
} -returnCodes error -match glob -result {*garbled min slack 'INF'}

test sta-missing {a missing log fails} -body {
    osamar::sta_log [case flow_sta_absent.log]
} -returnCodes error -match glob -result {cannot read *}

cleanupTests
