# make modelsweep: every die of runs/mc/result.txt as model parameters, the tester's procedure
# through the sequencer and the model at each, and the table of runs/modelsweep/result.txt
# usage: tclsh runs/modelsweep/run.tcl [RESULT_FILE]

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl seq.tcl]
set result [expr {[llength $argv] ? [lindex $argv 0] : [file join $root runs modelsweep result.txt]}]
set build [file join $root build modelsweep]
file delete -force $build
file mkdir $build

set vdd_mv 1080.0
set step 0.03
proc tap {code} {
    expr {0.72 + $::step * $code}
}

# the margins temperature of each corner, where cell 0's margins were measured
set margin_temp {sf cold fs hot}

# Slope of cell 0's aged HS-SNM against the WWL level, fitted over codes 0 to 7 to the sweep
# of the nominal cell in runs/curves at the same corner (a schematic block simulation).
proc snm_slope {corner} {
    global root
    set path [file join $root runs curves snm_wwl_$corner.txt]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set points {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 6 && [string is double -strict [lindex $fields 0]]} {
            set ratio [lindex $fields 0]
            if {$ratio >= [tap 0] - 1e-9 && $ratio <= [tap 7] + 1e-9} {
                lappend points [lindex $fields 1] [lindex $fields 4]
            }
        }
    }
    if {[llength $points] < 8} {
        error "$path: too few points between codes 0 and 7"
    }
    set count [expr {[llength $points] / 2}]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "$path: the HS-SNM does not fall with the WWL level"
    }
    return $slope
}

# Die parameters from a record: every cell writes at the middle of the step that its c0
# brackets at each temperature (half a step under tap 0 for c0 = 0), cell 0 at its own level
# from the write margin at the margins temperature, and every cell flips where cell 0's aged
# HS-SNM at the fused code, carried down the fitted slope, reaches zero.
proc die_file {path corner c0_cold c0_hot fused wm_mv hs_mv slope} {
    global vdd_mv margin_temp
    set fused_mv [expr {[tap $fused] * $vdd_mv}]
    set levels [dict create cold [expr {[tap $c0_cold] - 0.015}] hot [expr {[tap $c0_hot] - 0.015}]]
    set side [dict get $margin_temp $corner]
    set cell0 [expr {($fused_mv - $wm_mv) / $vdd_mv}]
    set c0 [expr {$side eq "cold" ? $c0_cold : $c0_hot}]
    # Cell 0 wrote at c0 in the die, and the margins bench lets its one-cell trip sit up to
    # 4.2 mV from the die's result, so a trip that far above the code is taken 0.5 mV under it.
    if {$cell0 > [tap $c0] + 4.2 / $vdd_mv + 1e-9} {
        error "$corner: cell 0 writes at [format %.4f $cell0] VDD, above code $c0"
    }
    set cell0 [expr {min($cell0, [tap $c0] - 0.5 / $vdd_mv)}]
    set flip [expr {($fused_mv - $hs_mv / $slope) / $vdd_mv}]

    set channel [open $path w]
    puts $channel "# written by runs/modelsweep/run.tcl from a die of runs/mc/result.txt"
    puts $channel "c_rbl 25e-15\ni_read 20e-6\ni_keeper 1e-6\nv_trip_ratio 0.6\nt_sense 0.3e-9\nt_rwl 0.5e-9"
    foreach name {cold hot} {
        puts $channel [format "write_ratio_%s * %.5f" $name [dict get $levels $name]]
        puts $channel [format "flip_ratio_%s * %.5f" $name $flip]
    }
    puts $channel [format "write_ratio_%s 0 %.5f" $side $cell0]
    close $channel
    return [list [dict get $levels cold] [dict get $levels hot] $cell0 $flip]
}

# records
set channel [open [file join $root runs mc result.txt]]
set records {}
foreach line [split [read $channel] \n] {
    if {[regexp {^(sf|fs)\s+(\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+([01])\s+(\S+)\s+(\S+)$} $line - \
             corner seed c0_cold c0_hot fused rejected wm hs]} {
        lappend records [list $corner $seed $c0_cold $c0_hot $fused $rejected $wm $hs]
    }
}
close $channel
if {[llength $records] == 0} {
    error "no dies in runs/mc/result.txt"
}

set image [file join $build seq.vvp]
if {[catch {exec iverilog -g2012 -o $image {*}[lmap file {rtl/osamar_tm.sv model/osamar_model.sv tb/osamar_tm_tb.sv} {
        file join $root $file}] 2>@1} message]} {
    error "iverilog failed: $message"
}

set slopes [dict create]
foreach corner {sf fs} {
    dict set slopes $corner [snm_slope $corner]
}

# one die at a time through the testbench
set rows {}
set agree 0
set accepted 0
foreach record $records {
    lassign $record corner seed c0_cold c0_hot fused rejected wm hs
    if {$rejected || $c0_cold < 0 || $c0_hot < 0} {
        error "$corner seed $seed: a rejected die has no c0 to derive its levels from"
    }
    set name ${corner}_$seed
    set die [file join $build $name.txt]
    set levels [die_file $die $corner $c0_cold $c0_hot $fused $wm $hs [dict get $slopes $corner]]
    set log [file join $build $name.log]
    if {[catch {exec vvp -n $image +die=$die > $log 2>@1} message]} {
        error "vvp failed on $name: $message"
    }
    set found [osamar::tester_log $log]
    set tester [dict get $found tester]
    dict for {check count} [dict get $found checks] {
        if {$count} {
            error "$name: $check $count"
        }
    }
    set codes {}
    foreach temp {-40 85} {
        set writes ""
        set holds ""
        for {set code 0} {$code < 8} {incr code} {
            append writes [expr {![dict get $found runs $temp $code write_fail]}]
            append holds [expr {![dict get $found runs $temp $code hs_fail]}]
        }
        lappend codes $writes $holds
    }
    set same [expr {[dict get $tester c0_cold] == $c0_cold && [dict get $tester c0_hot] == $c0_hot
                    && [dict get $tester fused] == $fused && [dict get $tester rejected] == $rejected}]
    incr agree $same
    incr accepted [expr {![dict get $tester rejected]}]
    lappend rows [format "%-6s %4d %8s %8s %6.4f %6.4f %6.4f %6.3f  %s %s  %s %s %7d %6d %5d %8d %5s" \
        $corner $seed "$c0_cold/$c0_hot" $fused {*}$levels {*}$codes \
        [dict get $tester c0_cold] [dict get $tester c0_hot] [dict get $tester fused] \
        [dict get $tester rejected] [expr {$same ? "yes" : "no"}]]
}

set out [open $result w]
puts $out "# written by runs/modelsweep/run.tcl: each die of runs/mc/result.txt as model parameters,"
puts $out "# and the tester's procedure through rtl/osamar_tm.sv and model/osamar_model.sv at 1.08 V"
puts $out "# write and hs: one digit a code from 0 to 7, 1 where write_fail or hs_fail stayed low; below c0"
puts $out "# hs reads cells that the failed writes left, so only hs from c0 up is a half-select result"
puts $out [format "# HS-SNM slope (mV of SNM a mV of WWL), fitted to runs/curves: sf %.4f, fs %.4f" \
               [dict get $slopes sf] [dict get $slopes fs]]
puts $out [format "%-6s %4s %8s %8s %6s %6s %6s %6s  %-8s %-8s  %-8s %-8s %7s %6s %5s %8s %5s" \
    corner seed mc_c0 mc_fused w_cold w_hot w_cell0 flip write_-40 hs_-40 write_85 hs_85 \
    c0_cold c0_hot fused rejected same]
foreach row $rows {
    puts $out $row
}
puts $out "\n[llength $rows] dies, $accepted accepted, $agree with the c0, fused code and verdict of their record"
close $out
puts "[llength $rows] dies, $accepted accepted, $agree agree with runs/mc"
