package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl seq.tcl]

proc die {name} {
    osamar::die_parameters [file join $::here cases $name]
}

proc expectation {name} {
    set result [osamar::die_expectation [die $name]]
    list [dict get $result c0_cold] [dict get $result c0_hot] [dict get $result fused] \
        [dict get $result rejected]
}

proc log {name} {
    osamar::tester_log [file join $::here cases $name]
}

# a die from dicts, one cell set apart from the rest
proc uniform_die {write flip cell write_cell} {
    set die [dict create]
    for {set code 0} {$code < 8} {incr code} {
        dict set die vwwl_ratio $code [expr {0.72 + 0.03 * $code}]
    }
    foreach side {cold hot} {
        for {set index 0} {$index < 256} {incr index} {
            dict set die write_ratio_$side $index $write
            dict set die flip_ratio_$side $index $flip
        }
        dict set die write_ratio_$side $cell $write_cell
    }
    return $die
}

test parameters-star-and-cell {a cell line overrides the star line before it} -body {
    set die [die seq_die_c2_fuse4.txt]
    list [dict get $die write_ratio_cold 0] [dict get $die write_ratio_cold 37] \
        [dict get $die write_ratio_hot 37] [dict get $die flip_ratio_cold 200] \
        [dict get $die vwwl_ratio 7]
} -result {0.700 0.765 0.745 0.885 0.9299999999999999}

test parameters-generator {the die's own taps replace the nominal ones} -body {
    dict get [die seq_die_low_generator.txt] vwwl_ratio 3
} -result 0.80

test expect-centre {cold needs code 2 and hot code 1, fused 4, accepted} -body {
    expectation seq_die_c2_fuse4.txt
} -result {2 1 4 0}

test expect-hot-sets-code {hot needs the higher code, so it sets the fuse} -body {
    expectation seq_die_c3_hot_fuse5.txt
} -result {1 3 5 0}

test expect-generator {a generator 0.01 VDD low moves c0 cold from 3 to 4} -body {
    expectation seq_die_low_generator.txt
} -result {4 2 6 0}

test expect-above-7 {a fused code of 8 rejects the die} -body {
    expectation seq_die_above7.txt
} -result {6 4 8 1}

test expect-cold-fail {no code writes cold} -body {
    expectation seq_die_cold_fail.txt
} -result {-1 3 -1 1}

test expect-hs-hot {a hot flip at the fused code rejects the die} -body {
    expectation seq_die_hs_hot.txt
} -result {2 2 4 1}

test expect-hs-above {a flip only above the fused code does not} -body {
    expectation seq_die_hs_above_fused.txt
} -result {2 2 4 0}

test expect-hs-from-c0 {cold flips from c0, two codes below the fused code, reject the die} -body {
    set result [osamar::die_expectation [die seq_die_hs_from_c0.txt]]
    list [expectation seq_die_hs_from_c0.txt] [dict get $result holds_cold]
} -result {{3 0 5 1} {1 1 1 0 0 0 0 0}}

test expect-tap-cold {code 6 below code 4 fails the write test cold at the fused code} -body {
    set result [osamar::die_expectation [die seq_die_tap_out_of_order.txt]]
    list [expectation seq_die_tap_out_of_order.txt] [dict get $result writes_cold] \
        [dict get $result holds_cold]
} -result {{4 2 6 1} {0 0 0 0 1 1 0 1} {1 1 1 1 1 1 1 1}}

test expect-tap-hot {the same tap fault, failing hot at the fused code} -body {
    set die [uniform_die 0.70 1.0 5 0.70]
    dict set die write_ratio_hot 5 0.835
    dict set die vwwl_ratio 6 0.81
    set result [osamar::die_expectation $die]
    list [dict get $result c0_cold] [dict get $result c0_hot] [dict get $result fused] \
        [dict get $result rejected]
} -result {0 4 6 1}

test codes-worst-first {the weakest cell decides, at cell 0} -body {
    dict get [osamar::die_codes [uniform_die 0.70 1.0 0 0.80] -40] writes
} -result {0 0 0 1 1 1 1 1}

test codes-worst-last {the weakest cell decides, at cell 255} -body {
    dict get [osamar::die_codes [uniform_die 0.70 1.0 255 0.80] 85] writes
} -result {0 0 0 1 1 1 1 1}

test codes-strong-cell {a cell stronger than the rest does not lower the code} -body {
    dict get [osamar::die_codes [uniform_die 0.80 1.0 12 0.60] -40] writes
} -result {0 0 0 1 1 1 1 1}

test codes-flip {a flip level of 0.85 fails codes 5 to 7} -body {
    dict get [osamar::die_codes [uniform_die 0.70 0.85 0 0.70] 85] holds
} -result {1 1 1 1 1 0 0 0}

test codes-other-temperature {only -40 and 85 C are the tester's} -body {
    osamar::die_codes [uniform_die 0.70 1.0 0 0.70] 27
} -returnCodes error -result {the tester runs at -40 and 85 C, not '27'}

test parameters-partial {a cell table left out fails} -body {
    die seq_param_partial.txt
} -returnCodes error -match glob -result {*flip_ratio_hot does not cover all 256 cells}

test parameters-garbled {a value that is not a number fails} -body {
    die seq_param_garbled.txt
} -returnCodes error -match glob -result {*:3: garbled line 'write_ratio_hot \* 0,690'}

test parameters-unknown {an unknown name fails} -body {
    die seq_param_unknown.txt
} -returnCodes error -match glob -result {*:6: unknown parameter 'write_ratio_warm'}

test parameters-missing {a missing file fails} -body {
    die seq_die_absent.txt
} -returnCodes error -match glob -result {cannot read *seq_die_absent.txt}

test log-known {the tester's line and one run of a real log} -body {
    set result [log seq_log_c2_fuse4.txt]
    list [dict get $result tester] [dict get $result runs -40 1] [dict get $result checks]
} -result {{c0_cold 2 c0_hot 1 fused 4 hs_fail_cold 0 hs_fail_hot 0 rejected 0} {write_fail 1 hs_fail 1 cycles 1228} {protocol_errors 0 coverage_misses 0 timeouts 0}}

test log-garbled {a run line cut short fails} -body {
    log seq_log_garbled.txt
} -returnCodes error -result {garbled run line 'run temp 85 code 3 write_fail 0 hs_fail'}

test log-missing-run {a code that never ran fails} -body {
    log seq_log_missing_run.txt
} -returnCodes error -result {no run at temp -40 code 5}

test log-missing {a missing log fails} -body {
    log seq_log_absent.txt
} -returnCodes error -match glob -result {cannot read *seq_log_absent.txt}

test misses-none {the real log agrees with its die} -body {
    osamar::tester_misses [osamar::die_expectation [die seq_die_c2_fuse4.txt]] \
        [log seq_log_c2_fuse4.txt]
} -result {}

test misses-write {a write failure at a passing code is one miss} -body {
    osamar::tester_misses [osamar::die_expectation [die seq_die_c2_fuse4.txt]] \
        [log seq_log_write_flip.txt]
} -result {{write_fail at 85 C code 1 is 1, expected 0}}

test misses-other-die {the log of one die against another die's levels} -body {
    llength [osamar::tester_misses [osamar::die_expectation [die seq_die_c5_fuse7.txt]] \
                 [log seq_log_c2_fuse4.txt]]
} -result 11

cleanupTests
