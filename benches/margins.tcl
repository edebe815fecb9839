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
# Cycle k precharges from 20k ns and writes from 20k + 10 ns at level vw(k+1): the pattern,
# the inverse twice and the pattern again.
set deck "* margins: 256-cell die\n[osamar::header 1]\n$includes\n"
# The read stack's middle node floats in every cell that is not read, and 1 Tohm to ground
# keeps the time step from collapsing there, as does the tighter reltol.
append deck ".param vsup=$trim_vdd vw0=0 vw1=0 vw2=0 vw3=0 vw4=0\n.temp $temp\n.options rshunt=1e12 reltol=1e-4\n"
append deck "vsup vdd 0 {vsup}\n"
proc window {cycle} {
    list [expr {20 * $cycle + 10.2}] [expr {20 * $cycle + 19.7}]
}
proc low_in {cycles} {
    set changes {}
    foreach cycle $cycles {
        lassign [window $cycle] start stop
        lappend changes $start 0 $stop {{vsup}}
    }
    return $changes
}
set wwl {}
foreach cycle {0 1 2 3} {
    lassign [window $cycle] start stop
    lappend wwl $start "{vw[expr {$cycle + 1}]}" $stop 0
}
append deck "vww ww 0 [osamar::pwl {{vw0}} [concat 0.1 0 $wwl]]\n"
append deck "vbla bla 0 [osamar::pwl {{vsup}} [low_in {1 2}]]\n"
append deck "vblab blab 0 [osamar::pwl {{vsup}} [low_in {0 3}]]\n"
append deck "vblb blb 0 [osamar::pwl {{vsup}} [low_in {0 3}]]\n"
append deck "vblbb blbb 0 [osamar::pwl {{vsup}} [low_in {1 2}]]\n"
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

proc run_writes {sessionName levels} {
    upvar 1 $sessionName session
    set text ""
    foreach name {vw1 vw2 vw3 vw4} level $levels {
        append text "alterparam $name=$level\n"
    }
    osamar::command session "${text}reset\ntran 0.1n 90n 0 1n"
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
        run_writes session [list $level $level 0 $level]
        set pass 1
        foreach time {29 49 89} expected [list $pattern $inverse $pattern] {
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
# Cell 0 holds a 0 in the pattern. Each run sets it to 0 at full VDD, writes a 1 at one trial
# level, sets it to 1 at full VDD and writes a 0 at the other, so both directions are bisected
# at once and each trial acts on a known state.
osamar::command session "option temp=$temp\nalterparam vsup=$vdd"
set fused_level [expr {(0.72 + 0.03 * $code) * $vdd}]
proc writes_at {sessionName level_1 level_0} {
    upvar 1 $sessionName session
    global vdd
    run_writes session [list $vdd $level_1 $vdd $level_0]
    list [expr {[lindex [cell_states session 49] 0] > 0.8 * $vdd}] [expr {[lindex [cell_states session 89] 0] < 0.2 * $vdd}]
}
set low [dict create 1 [expr {0.4 * $vdd}] 0 [expr {0.4 * $vdd}]]
set high [dict create 1 $vdd 0 $vdd]
for {set step 0} {$step < 8} {incr step} {
    set middle [dict map {direction value} $low {expr {($value + [dict get $high $direction]) / 2}}]
    foreach direction {1 0} passed [writes_at session [dict get $middle 1] [dict get $middle 0]] {
        dict set [expr {$passed ? "high" : "low"}] $direction [dict get $middle $direction]
    }
}

# a direction that never passed is checked at VDD itself; below 0.4 VDD the margin is only
# under-reported
if {[dict get $high 1] == $vdd || [dict get $high 0] == $vdd} {
    foreach direction {1 0} passed [writes_at session $vdd $vdd] {
        if {!$passed} {
            puts "note: cell 0 is not written to $direction even at VDD"
        }
    }
}
foreach direction {1 0} {
    puts "wwl_min_write${direction}_mv = [format %.1f [expr {[dict get $high $direction] * 1e3}]]"
}
set lowest [expr {max([dict get $high 1], [dict get $high 0])}]
puts "wm_fresh_mv = [format %.2f [expr {($fused_level - $lowest) * 1e3}]]"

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
