package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. layout kit_rules.py]
set converter [file join $here .. layout rects_to_gds.py]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kit_rules_[pid]]

# Cases: tests/cases/kit_rules_*.txt are typed by tests/cases/gen_kit_rules_cases.tcl and turned
# into GDS under a temporary folder once, before the tests run.
set cases {
    lub_straddle lub_within lub_uncontacted lub_worst_left lub_worst_right lub_diagonal lub_no_tie
    m1_close m1_clear m1_short m1_run_exact m1_narrow m1_notch m1_head_short m1_head_long
    m1_huge_close m1_huge_short m2_close m2_clear m2_narrow m5_close tm2_close tm2_clear empty
}

proc python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    return $::env(PYTHON_EXE)
}

proc case_text {name} {
    file join $::here cases kit_rules_$name.txt
}

proc case_layout {name} {
    file join $::scratch kit_rules_$name.gds
}

set conversion_failed [catch {
    exec [python] $converter $scratch {*}[lmap name $cases {case_text $name}] 2>@1
} conversion]

proc run {layout args} {
    exec [python] $::script $layout {*}$args 2>@1
}

proc figures {name} {
    if {$::conversion_failed} {
        error "test layouts not converted: $::conversion"
    }
    set figures [dict create]
    foreach line [split [run [case_layout $name]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc latchup {name reach} {
    set figures [figures $name]
    list [dict get $figures lub_violations] [near [dict get $figures lub_farthest_um] $reach 0.002]
}

proc wide {name} {
    set figures [figures $name]
    list [dict get $figures wide_lines] [dict get $figures wide_violations]
}

test kit-rules-python {the configured Python has the klayout module} -body {
    exec [python] -c "import klayout.db"
} -result {}

# latch-up
test kit-rules-lub-straddle {an N+ strip from 19.7 to 20.3 um off its tie fails, 20.3 um away} -body {
    latchup lub_straddle 20.3
} -result {1 1}

test kit-rules-lub-within {an N+ strip up to 19.5 um off its tie passes, the tap in the well is not examined} -body {
    list {*}[latchup lub_within 19.5] [dict get [figures lub_within] lub_nplus_areas]
} -result {0 1 1}

test kit-rules-lub-uncontacted {P+ without a contact is no tie} -body {
    list {*}[latchup lub_uncontacted 25.0] [dict get [figures lub_uncontacted] lub_ties]
} -result {1 1 1}

test kit-rules-lub-worst-left {the farther N+ area on the left sets the reach} -body {
    latchup lub_worst_left 18.0
} -result {0 1}

test kit-rules-lub-worst-right {the farther N+ area on the right sets the reach} -body {
    latchup lub_worst_right 18.0
} -result {0 1}

test kit-rules-lub-diagonal {a reach of 9 um across and 9 um up is 12.73 um} -body {
    latchup lub_diagonal 12.728
} -result {0 1}

test kit-rules-lub-no-tie {without a contacted tie every N+ area fails and no reach is printed} -body {
    set figures [figures lub_no_tie]
    list [dict get $figures lub_violations] [dict get $figures lub_ties] [dict exists $figures lub_farthest_um]
} -result {1 0 0}

# wide lines
test kit-rules-m1-close {Metal1 at 0.21 um beside a 0.5 um line over 3 um fails} -body {
    wide m1_close
} -result {1 1}

test kit-rules-m1-clear {Metal1 at 0.23 um passes} -body {
    wide m1_clear
} -result {1 0}

test kit-rules-m1-short {Metal1 at 0.21 um over 0.8 um passes} -body {
    wide m1_short
} -result {1 0}

test kit-rules-m1-run-exact {a run of exactly 1 um passes} -body {
    wide m1_run_exact
} -result {1 0}

test kit-rules-m1-narrow {a line of exactly 0.3 um is not wide} -body {
    wide m1_narrow
} -result {0 0}

test kit-rules-m1-notch {a notch of 0.21 um inside one polygon fails} -body {
    wide m1_notch
} -result {1 1}

test kit-rules-m1-head-short {only the wide 0.5 um of a longer edge counts as run} -body {
    wide m1_head_short
} -result {1 0}

test kit-rules-m1-head-long {a wide part of 1.5 um along the same edge fails} -body {
    wide m1_head_long
} -result {1 1}

test kit-rules-m1-huge-close {0.5 um beside a 12 um line over 20 um fails} -body {
    wide m1_huge_close
} -result {2 1}

test kit-rules-m1-huge-short {0.5 um beside a 12 um line over 8 um passes} -body {
    wide m1_huge_short
} -result {2 0}

test kit-rules-m2-close {Metal2 at 0.23 um beside a 0.5 um line fails} -body {
    wide m2_close
} -result {1 1}

test kit-rules-m2-clear {Metal2 at 0.25 um passes} -body {
    wide m2_clear
} -result {1 0}

test kit-rules-m2-narrow {a Metal2 line of exactly 0.39 um is not wide} -body {
    wide m2_narrow
} -result {0 0}

test kit-rules-m5-close {a horizontal Metal5 line at 0.23 um fails} -body {
    wide m5_close
} -result {1 1}

test kit-rules-tm2-close {TopMetal2 at 4 um beside a 6 um line over 55 um fails} -body {
    wide tm2_close
} -result {1 1}

test kit-rules-tm2-clear {TopMetal2 at 5 um passes} -body {
    wide tm2_clear
} -result {1 0}

# inputs that must fail
test kit-rules-missing {a missing layout fails} -body {
    run [file join $scratch absent.gds]
} -returnCodes error -match glob -result {kit_rules: no layout at *absent.gds*}

test kit-rules-empty {a layout whose cell holds no shapes fails} -body {
    figures empty
} -returnCodes error -match glob -result {kit_rules: cell empty in *kit_rules_empty.gds is empty*}

test kit-rules-unreadable {a file that is not GDS fails} -body {
    set file [open [file join $scratch garbage.gds] w]
    puts $file "not a layout"
    close $file
    run [file join $scratch garbage.gds]
} -returnCodes error -match glob -result {kit_rules: cannot read *garbage.gds*}

test kit-rules-top-cell {a top cell that the layout lacks fails} -body {
    run [case_layout m1_close] bitarray
} -returnCodes error -match glob -result {kit_rules: no cell bitarray in *}

test kit-rules-garbled-case {a test layout with a garbled line is not converted} -body {
    exec [python] $converter $scratch [case_text garbled] 2>@1
} -returnCodes error -match glob -result {rects_to_gds: *kit_rules_garbled.txt:4: garbled line 'metal1 0 0 0.5'*}

file delete -force $scratch
cleanupTests
