# seq: the sequencer and the tester's procedure around the model, die by die, then the reset test

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
source [file join $root tcl seq.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build seq]
}
file mkdir $dir

proc icarus {output sources} {
    global root dir
    set files [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o [file join $dir $output] {*}$files 2>@1} message]} {
        error "iverilog failed on $output: $message"
    }
}

# a failed load in the model is a $fatal, which must stop the bench
proc simulate {image log args} {
    global dir
    set status [catch {exec vvp -n [file join $dir $image] {*}$args > [file join $dir $log] 2>@1} message]
    set channel [open [file join $dir $log]]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^(FATAL|ERROR|.*\$fatal)} $text]} {
        error "vvp failed on $image $args: [string range $text end-400 end] $message"
    }
    return [file join $dir $log]
}

icarus seq.vvp {rtl/osamar_tm.sv model/osamar_model.sv tb/osamar_tm_tb.sv}
icarus reset.vvp {rtl/osamar_tm.sv tb/osamar_tm_reset_tb.sv}

# dies
set dies [lsort [glob -directory [file join $root tests cases] seq_die_*.txt]]
if {[llength $dies] == 0} {
    error "no die cases"
}
set failures 0
foreach die $dies {
    set name [file rootname [file tail $die]]
    set expected [osamar::die_expectation [osamar::die_parameters $die]]
    set log [osamar::tester_log [simulate seq.vvp $name.log +die=$die]]
    set misses [osamar::tester_misses $expected $log]
    incr failures [llength $misses]
    puts [format "%-28s expected %-34s found %-34s %s" $name [osamar::tester_summary $expected] \
              [osamar::tester_summary [dict get $log tester]] [expr {[llength $misses] ? "MISS" : "ok"}]]
    foreach miss $misses {
        puts "    $miss"
    }
}
set cycles [dict get [dict get $log runs] 85 7 cycles]
puts "cycles a code after the first: $cycles"

# reset test
set text [read [set channel [open [simulate reset.vvp reset.log]]]]
close $channel
if {![regexp -line {^reset done (\S+) write_fail \S+ hs_fail \S+ unknown_bits (\d+)$} $text - done unknowns]} {
    error "no result in the reset test's log"
}
if {$done ne "1"} {
    error "the reset test's last run did not end (done $done)"
}

puts "failures = $failures"
puts "unknowns = $unknowns"
