# func and func_aged: trim search on one cell, then the whole macro at the fused code

set here [file dirname [info script]]
source [file join $here .. tcl kit.tcl]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl sequence.tcl]

set mode [lindex $argv 0]
if {$mode ni {fresh aged}} {
    error "usage: func.tcl fresh|aged"
}
set condition [osamar::condition]
set vdd [dict get $condition vdd]
set temp [dict get $condition temp]
set cells {bitcol rowdec wwlgen wdrv sense ctrl}
set netlists [osamar::netlists $cells]
set includes [join [lmap file $netlists {string cat ".include \"$file\""}] \n]
set devices [osamar::column_devices $netlists]
set dir [osamar::workdir func-$mode]

proc write_deck {path text} {
    set file [open $path w]
    puts $file $text
    close $file
    return $path
}

# trim search
# Row 0 of a column is written through the real write driver with a WWL pulse at each
# code's level: 1, 0, 1 from a stored 0, so both directions are written at every code.
# A corner run has no mismatch, so the write-weak cell stands for the die.
proc trim_deck {temp} {
    global includes devices
    set deck "* trim search on one cell at $temp C\n[osamar::header]\n$includes\n"
    append deck ".param vsup=1.08 vww=0.7776\n.temp $temp\n"
    append deck "vsup vdd 0 {vsup}\n"
    append deck "xcol ww0 [lrepeat 15 0] [lrepeat 16 0] wbl wblb rbl vdd 0 bitcol\n"
    append deck "xwd pchb wen d wbl wblb vdd 0 wdrv\n"
    append deck "vrbl rbl 0 {vsup}\n"

    # cycle k: precharge from 20k, access from 20k+10; writes in cycles 1 to 3
    set pchb {}
    set wen {}
    set wwl {}
    for {set cycle 0} {$cycle < 5} {incr cycle} {
        lappend pchb [expr {20 * $cycle}] 0 [expr {20 * $cycle + 10}] {{vsup}}
        if {$cycle in {1 2 3}} {
            lappend wen [expr {20 * $cycle + 10.2}] {{vsup}} [expr {20 * $cycle + 19.7}] 0
            lappend wwl [expr {20 * $cycle + 10.2}] {{vww}} [expr {20 * $cycle + 19.7}] 0
        }
    }
    append deck "vpchb pchb_s 0 [osamar::pwl 0 [lrange $pchb 2 end]]\nrpchb pchb_s pchb 500\n"
    append deck "vwen wen_s 0 [osamar::pwl 0 $wen]\nrwen wen_s wen 500\n"
    append deck "vww ww_s 0 [osamar::pwl 0 $wwl]\nrww ww_s ww0 500\n"
    append deck "vd d_s 0 [osamar::pwl {{vsup}} {42 0 62 {{vsup}}}]\nrd d_s d 500\n"
    append deck ".ic v(xcol.q0)=0 v(xcol.qb0)=1.08\n.save v(xcol.q0)\n"

    # reset drops every alter, so the write-weak shifts follow each one
    append deck ".control\n"
    for {set code 0} {$code < 8} {incr code} {
        append deck "alterparam vww=[expr {(0.72 + 0.03 * $code) * 1.08}]\nreset\n"
        append deck "[osamar::weak_lines xcol [dict get $devices 0]]tran 0.1n 90n 0 1n\n"
        foreach check {1 2 3} time {49n 69n 89n} {
            append deck "meas tran q_${code}_$check find v(xcol.q0) at=$time\n"
        }
    }
    append deck ".endc\n.end\n"
    return $deck
}

set c0 {}
foreach side {cold hot} trim_temp {-40 85} {
    set log [osamar::ngspice [write_deck [file join $dir trim_$side.sp] [trim_deck $trim_temp]]]
    osamar::check_weak $log xcol [dict get $devices 0]
    set values [osamar::values $log]
    set passes {}
    for {set code 0} {$code < 8} {incr code} {
        set measured [lmap check {1 2 3} {osamar::need $values q_${code}_$check}]
        lappend passes [osamar::write_passed {1 0 1} $measured 1.08]
    }
    puts "trim search $side, pass by code from 0: [join $passes {}]"
    dict set c0 $side [osamar::c0 $passes]
}
set fused [osamar::fused_code [dict get $c0 cold] [dict get $c0 hot]]
puts "c0_cold = [dict get $c0 cold]"
puts "c0_hot = [dict get $c0 hot]"
puts "fused_code = $fused"

# A rejected die fails the checkerboard here, because a tester would never ship it, and
# running it at code 7 instead could still read every bit right.
if {$fused < 0} {
    puts "rejected = 1"
    puts "bits_ok = 0"
    exit 0
}
set code $fused

# aged devices must carry less current than fresh ones, for both stored values
# Each cell's ON pull-up is measured with its storage node at VDD/2 and the other node held
# so that only that device conducts, and likewise its ON pull-down.
if {$mode eq "aged"} {
    set half [expr {$vdd / 2}]
    set deck "* aging check\n[osamar::header]\n$includes\n.temp $temp\nvsup vdd 0 $vdd\n"
    foreach stored {1 0} {
        append deck "xcell$stored 0 0 vdd vdd vdd q$stored qb$stored vdd 0 bitcell\n"
        append deck "vq$stored q$stored 0 0\nvqb$stored qb$stored 0 0\n"
    }
    # pull-up: the high node at VDD/2 with the low node at 0; pull-down: the low node at
    # VDD/2 with the high node at VDD
    set probes {
        1 pu vq1 {vq1 half vqb1 0}
        1 pd vqb1 {vq1 vdd vqb1 half}
        0 pu vqb0 {vqb0 half vq0 0}
        0 pd vq0 {vqb0 vdd vq0 half}
    }
    set text ""
    foreach state {fresh aged} {
        if {$state eq "aged"} {
            append text [osamar::aging xcell1 [osamar::bitcell_map] 1] [osamar::aging xcell0 [osamar::bitcell_map] 0]
        }
        foreach {stored device source levels} $probes {
            foreach {name level} $levels {
                append text "alter $name dc=[expr {$level eq "half" ? $half : ($level eq "vdd" ? $vdd : 0)}]\n"
            }
            append text "op\nlet i_${state}_${device}_q$stored = abs(i($source))\nprint i_${state}_${device}_q$stored\n"
        }
    }
    set names {}
    foreach stored {1 0} {
        foreach {device type} [osamar::aged_devices $stored] {
            lappend names [osamar::psp_name xcell$stored [osamar::bitcell_map] $device]
        }
    }
    foreach name $names {
        append text "print $name\[delvto\]\n"
    }
    append deck ".control\n$text.endc\n.end\n"
    set log [osamar::ngspice [write_deck [file join $dir aging.sp] $deck]]
    set values [osamar::values $log]
    foreach stored {1 0} {
        foreach device {pu pd} {
            set ratio [expr {[osamar::need $values i_aged_${device}_q$stored] / [osamar::need $values i_fresh_${device}_q$stored]}]
            if {!($ratio > 0 && $ratio < 0.99)} {
                error "aged_${device}_q${stored}_ratio = $ratio: the aged device's current did not fall"
            }
            puts "aged_${device}_q${stored}_ratio = [format %.4f $ratio]"
        }
    }
    osamar::check_aged $log "aging check" $names
}

# whole macro
set deck "* osamar at code $code, $mode\n[osamar::header]\n$includes\n"
append deck ".include \"[file join $osamar::root spice osamar.spice]\"\n"
append deck [osamar::macro_bench $vdd $temp $code $mode $devices]
set log [osamar::ngspice [write_deck [file join $dir macro.sp] $deck]]
set values [osamar::values $log]

# the macro's own aged devices, one cell of each stored value
if {$mode eq "aged"} {
    osamar::check_aged $log macro [osamar::aged_names $devices]
}
osamar::check_weak $log xdut.xcol15 [dict get $devices 15] [expr {$mode eq "aged" ? [dict keys [osamar::aged_devices [osamar::checker 15 15]]] : {}}]

set result [osamar::score $values $vdd]
foreach miss [lrange [dict get $result misses] 0 9] {
    puts "miss: $miss"
}
puts "bits_ok = [dict get $result bits_ok]"
puts "power_uw = [format %.2f [expr {-[osamar::need $values ivdd_p1] * $vdd * 1e6}]]"
