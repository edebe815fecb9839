# margins: one 256-cell die with its own mismatch draws, its fused code, then cell 0's margins

set here [file dirname [info script]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl snm.tcl]
source [file join $here .. tcl sequence.tcl]

set condition [osamar::condition]
set vdd [dict get $condition vdd]
set temp [dict get $condition temp]
set includes [join [lmap file [osamar::netlists bitcell] {string cat ".include \"$file\""}] \n]
set dir [osamar::workdir margins]
set trim_vdd 1.08

# die
# Cells with a 1 in the checkerboard share one pair of bitline sources, cells with a 0 the
# other; each cell has its own 1 kohm driver and 20 fF of bitline, so the cells are independent.
# Writes in cycles 1 to 3 carry the pattern, its inverse and the pattern, at levels vw1 to vw3.
set deck "* margins: 256-cell die\n[osamar::header 1]\n$includes\n"
append deck ".param vsup=$trim_vdd vw0=0 vw1=0.8 vw2=0.8 vw3=0.8\n.temp $temp\n"
append deck "vsup vdd 0 {vsup}\n"
set access {}
foreach cycle {1 2 3} {
    lappend access [expr {20 * $cycle + 10.2}] [expr {20 * $cycle + 19.7}]
}
proc windows {access cycles level} {
    set changes {}
    foreach cycle $cycles {
        lassign [lrange $access [expr {2 * ($cycle - 1)}] end] start stop
        lappend changes $start $level $stop [expr {$level eq "0" ? "{vsup}" : 0}]
    }
    return $changes
}
set wwl {}
foreach cycle {1 2 3} {
    lassign [lrange $access [expr {2 * ($cycle - 1)}] end] start stop
    lappend wwl $start "{vw$cycle}" $stop 0
}
append deck "vww ww 0 [osamar::pwl {{vw0}} [concat 0.1 0 $wwl]]\n"
append deck "vbla bla 0 [osamar::pwl {{vsup}} [windows $access 2 0]]\n"
append deck "vblab blab 0 [osamar::pwl {{vsup}} [windows $access {1 3} 0]]\n"
append deck "vblb blb 0 [osamar::pwl {{vsup}} [windows $access {1 3} 0]]\n"
append deck "vblbb blbb 0 [osamar::pwl {{vsup}} [windows $access 2 0]]\n"
set pattern {}
for {set cell 0} {$cell < 256} {incr cell} {
    set bit [osamar::checker [expr {$cell / 16}] [expr {$cell % 16}]]
    lappend pattern $bit
    set group [expr {$bit ? "a" : "b"}]
    append deck "xc$cell ww 0 wbl$cell wblb$cell vdd q$cell qb$cell vdd 0 bitcell\n"
    append deck "rw$cell bl$group wbl$cell 1k\nrwb$cell bl${group}b wblb$cell 1k\n"
    append deck "xcw$cell wbl$cell 0 cparasitic c=20f\nxcwb$cell wblb$cell 0 cparasitic c=20f\n"
}
set inverse [lmap bit $pattern {expr {1 - $bit}}]

# forcing rig on cell 0, open while it is written
append deck "vfq fq 0 0\nrfq q0 fq 1e12\nvfqb fqb 0 0\nrfqb qb0 fqb 1e12\n"
append deck ".ic [join [lmap cell [osamar::indices 256] bit $inverse {string cat "v(q$cell)=[expr {$bit * $trim_vdd}] v(qb$cell)=[expr {(1 - $bit) * $trim_vdd}]"}] "\n+ "]\n"
append deck ".save v(qb0) [join [lmap cell [osamar::indices 256] {string cat v(q$cell)}]]\n.end\n"
set path [file join $dir die.sp]
set file [open $path w]
puts $file $deck
close $file

set session [osamar::session $path]

proc run_writes {sessionName levels stop} {
    upvar 1 $sessionName session
    set text ""
    foreach name {vw1 vw2 vw3} level $levels {
        append text "alterparam $name=$level\n"
    }
    osamar::command session "${text}reset\ntran 0.1n ${stop}n 0 1n"
}

proc cell_states {sessionName time} {
    upvar 1 $sessionName session
    set text ""
    for {set cell 0} {$cell < 256} {incr cell} {
        append text "meas tran s$cell find v(q$cell) at=${time}n\n"
    }
    set values [osamar::values [join [osamar::command session $text] \n]]
    return [lmap cell [osamar::indices 256] {osamar::need $values s$cell}]
}

# trim search at 1.08 V, stepping up from code 0 and stopping at the first code that writes
# every cell both ways
set c0 {}
foreach side {cold hot} trim_temp {-40 85} {
    osamar::command session "option temp=$trim_temp\nalterparam vsup=$trim_vdd"
    set passes {}
    for {set code 0} {$code < 8} {incr code} {
        set level [expr {(0.72 + 0.03 * $code) * $trim_vdd}]
        run_writes session [list $level $level $level] 90
        set pass 1
        foreach time {49 69 89} expected [list $pattern $inverse $pattern] {
            set pass [expr {$pass && [osamar::write_passed $expected [cell_states session $time] $trim_vdd]}]
        }
        lappend passes $pass
        if {$pass} {
            break
        }
    }
    puts "trim search $side, pass by code from 0: [join $passes {}]"
    dict set c0 $side [osamar::c0 $passes]
}
set fused [osamar::fused_code [dict get $c0 cold] [dict get $c0 hot]]
set code [expr {$fused < 0 ? 7 : $fused}]
puts "c0_cold = [dict get $c0 cold]"
puts "c0_hot = [dict get $c0 hot]"
puts "fused_code = $fused"
puts "rejected = [expr {$fused < 0}]"

# fresh write margin of cell 0 at the corner's supply and temperature
# Cell 0 holds a 0 in the pattern: cycle 2 writes it to 1 and cycle 3 back to 0, each after
# a write at full VDD, so the level under test acts on a known state.
osamar::command session "option temp=$temp\nalterparam vsup=$vdd"
set fused_level [expr {(0.72 + 0.03 * $code) * $vdd}]
proc writes_at {sessionName direction level} {
    upvar 1 $sessionName session
    global vdd
    if {$direction == 1} {
        run_writes session [list $vdd $level $vdd] 70
        return [expr {[lindex [cell_states session 69] 0] > 0.8 * $vdd}]
    }
    run_writes session [list $vdd $vdd $level] 90
    return [expr {[lindex [cell_states session 89] 0] < 0.2 * $vdd}]
}
set lowest {}
foreach direction {1 0} {
    set low [expr {0.4 * $vdd}]
    set high $vdd
    if {![writes_at session $direction $high]} {
        puts "note: cell 0 is not written to $direction even at VDD"
        set low $high
    } elseif {[writes_at session $direction $low]} {
        puts "note: cell 0 is written to $direction already at 0.4 VDD"
        set high $low
    }
    for {set step 0} {$step < 9 && $high - $low > 1e-4} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[writes_at session $direction $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    puts "wwl_min_write${direction}_mv = [format %.1f [expr {$high * 1e3}]]"
    lappend lowest $high
}
puts "wm_fresh_mv = [format %.2f [expr {($fused_level - [tcl::mathfunc::max {*}$lowest]) * 1e3}]]"

# aged half-select SNM of cell 0: WWL at the fused level, both bitlines at VDD
osamar::command session "alterparam vw0=$fused_level\nreset"
set drawn [dict create]
foreach {device type} {xm1 pmos xm2 nmos xm3 pmos xm4 nmos} {
    set name "@n.xc0.$device.nsg13_lv_$type\[delvto\]"
    set answer [join [osamar::command session "print $name"] \n]
    if {![regexp {delvto\]\s*=\s*(\S+)} $answer - value] || ![string is double -strict $value]} {
        error "no delvto for $device: $answer"
    }
    dict set drawn $device $value
}
set step [format %.4g [expr {$vdd / 120}]]
set margins {}
foreach stored {1 0} aged {{xm1 pmos xm4 nmos} {xm3 pmos xm2 nmos}} {
    set text ""
    foreach {device type} {xm1 pmos xm2 nmos xm3 pmos xm4 nmos} {
        set shift [expr {$device in $aged ? 0.03 : 0}]
        append text "alter @n.xc0.$device.nsg13_lv_$type\[delvto\]=[expr {[dict get $drawn $device] + $shift}]\n"
    }
    osamar::command session $text
    set forced [file join $dir butterfly_${stored}_q.txt]
    set read [file join $dir butterfly_${stored}_qb.txt]
    osamar::command session "alter rfq 1e-3\ndc vfq 0 $vdd $step\nwrdata $forced v(qb0)\nalter rfq 1e12"
    osamar::command session "alter rfqb 1e-3\ndc vfqb 0 $vdd $step\nwrdata $read v(q0)\nalter rfqb 1e12"
    lassign [osamar::largest_square [osamar::read_curve $forced] [osamar::read_curve $read]] high low
    set margin [expr {$stored ? $high : $low}]
    puts "hs_snm_q${stored}_mv = [format %.2f [expr {$margin * 1e3}]]"
    lappend margins $margin
}
osamar::finish session
puts "hs_snm_aged_mv = [format %.2f [expr {[tcl::mathfunc::min {*}$margins] * 1e3}]]"
