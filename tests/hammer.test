package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl sequence.tcl]

proc read_case {name} {
  set file [open [file join $::here cases $name]]
  set text [read $file]
  close $file
  return $text
}

# Log lines of a clean run of hammer_cycles 15 $byte 8: reads at cycle 16 (row 15) and
# 25 to 40 (rows 0 to 15), the hammered byte of row 15 inverted in the last pass.
proc clean_log {byte {skip {}}} {
  set lines {}
  set index 16
  foreach row [concat 15 [osamar::indices 16]] {
    for {set bit 0} {$bit < 16} {incr bit} {
      set value [expr {($row + $bit) % 2}]
      if {$index > 16 && $row == 15 && $bit / 8 == $byte} {
        set value [expr {1 - $value}]
      }
      foreach check {a p} {
        if {"r${index}_${bit}_$check" ni $skip} {
          lappend lines "r${index}_${bit}_$check = [expr {$value ? 1.05 : 0.03}]"
        }
      }
    }
    set index [expr {$index == 16 ? 25 : $index + 1}]
  }
  return [join $lines \n]
}

proc score {byte {extra {}} {skip {}}} {
  set values [osamar::values "[clean_log $byte $skip]\n$extra"]
  set result [osamar::hammer_score $values 1.08 [osamar::hammer_cycles 15 $byte 8]]
  list [dict get $result write] [dict get $result half_select] [llength [dict get $result misses]]
}

# sequence
test cycles-shape {16 writes, a read of row 15, 8 byte-1 writes, 16 reads} -body {
  set cycles [osamar::hammer_cycles 15 1 8]
  list [llength $cycles] [lindex $cycles 16 0] [lindex $cycles 16 1] \
    [lsort -unique [lmap cycle [lrange $cycles 17 24] {lrange $cycle 0 2}]] \
    [lindex $cycles 17 3] [lindex $cycles 40 1]
} -result {41 read 15 {{write 15 {0 1}}} {0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1} 15}

test cycles-weak-cell-written-one {the hammer writes a 1 into column 15 of row 15} -body {
  lindex [osamar::hammer_cycles 15 1 8] 17 3 15
} -result 1

test cycles-bad-row {row 16} -body {
  osamar::hammer_cycles 16 1 8
} -returnCodes error -match glob -result {*not 0 to 15*}

test cycles-bad-byte {byte 2} -body {
  osamar::hammer_cycles 15 2 8
} -returnCodes error -match glob -result {*not 0 or 1*}

test cycles-bad-count {no hammer writes} -body {
  osamar::hammer_cycles 15 1 0
} -returnCodes error -match glob -result {*positive integer*}

# scoring
test score-clean {every bit right} -body {
  score 1
} -result {1 1 0}

test score-flip {a half-selected bit of byte 0 flipped by the hammer} -body {
  score 1 [read_case hammer_flip.txt]
} -result {1 0 2}

test score-flip-late-sample {the flip shows only in the precharge sample} -body {
  score 1 "r40_3_p = 1.05"
} -result {1 0 1}

test score-weak-write {the write-weak cell kept its 0 through the hammer} -body {
  score 1 [read_case hammer_weak_write.txt]
} -result {0 1 2}

test score-pattern-missed {a half-selected bit the pattern missed, then unchanged} -body {
  score 1 [read_case hammer_pattern_missed.txt]
} -result {0 1 2}

test score-mid-level {a half-selected bit at 0.55 V fails the half-select check} -body {
  score 1 [read_case hammer_mid_level.txt]
} -result {1 0 1}

test score-byte-0-hammered {byte 0 hammered: bit 12 is half-selected and bit 3 written} -body {
  list [score 0 "r40_12_a = 0.03\nr40_12_p = 0.03"] [score 0 "r40_3_a = 0.03\nr40_3_p = 0.03"]
} -result {{1 0 2} {0 1 2}}

test score-threshold-scales {0.9 V reads 1 at 1.08 V and x at 1.2 V} -body {
  list [osamar::level 0.9 1.08] [osamar::level 0.9 1.2] [osamar::level 0.2 1.08]
} -result {1 x 0}

test score-garbled {a garbled read value} -body {
  score 1 [read_case hammer_garbled.txt]
} -returnCodes error -match glob -result {*garbled value of r40_3_a*}

test score-missing {a read value that was not printed} -body {
  score 1 {} {r40_3_p}
} -returnCodes error -match glob -result {*no value of r40_3_p*}

test score-nan {a read value of nan is not printed as a number} -body {
  score 1 "r40_3_a = nan" {r40_3_a}
} -returnCodes error -match glob -result {*no value of r40_3_a*}

test level-not-a-number {a value of nan or a word reaching the level test} -body {
  list [catch {osamar::level nan 1.08}] [catch {osamar::level high 1.08}]
} -result {1 1}

test score-read-before-write {a read of a row never written} -body {
  osamar::hammer_score [dict create] 1.08 {{read 0 {0 0} {}}}
} -returnCodes error -match glob -result {*before it was written*}

test score-no-reads {writes only} -body {
  osamar::hammer_score [dict create] 1.08 [lrange [osamar::hammer_cycles 15 1 8] 0 15]
} -returnCodes error -match glob -result {*no read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
