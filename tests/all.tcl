# each test file in its own interpreter, since some end with exit
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        lappend broken "[file tail $file]: no totals line"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$fail == 0 && $status} {
        lappend broken "[file tail $file]: exited with an error"
    }
    if {$skip} {
        lappend broken "[file tail $file]: $skip tests skipped"
    }
}
foreach line $broken {
    puts "broken: $line"
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
