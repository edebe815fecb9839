set here [file dirname [info script]]
foreach name {kit trim snm sequence margins loads} {
    source [file join $here .. tcl $name.tcl]
}

set condition [osamar::condition]
set vdd [dict get $condition vdd]
set temp [dict get $condition temp]
set netlists [osamar::netlists {bitcell wdrv wwldrv}]
set includes [join [lmap file $netlists {string cat ".include \"$file\""}] \n]
set dir [osamar::workdir margins]

# row and bitline wire of the drawn column, with 3 fF for the drains of a column's 15 other
# access devices on each bitline (0.2 fF each at mid-rail, tt)
set loads [osamar::run_loads]
set wordline_c [format %.2ff [expr {16 * [dict get $loads wwl_ff]}]]
set bitline_c [format %.2ff [expr {[dict get $loads wbl_ff] + 3}]]
set bitline_bar_c [format %.2ff [expr {[dict get $loads wblb_ff] + 3}]]
puts [format "wwl_wire_ff = %.3f" [dict get $loads wwl_ff]]
puts [format "wbl_load_ff = %.2f" [expr {[dict get $loads wbl_ff] + 3}]]
set trim_vdd 1.08
set trim_temps {cold -40 hot 85}

# The _low and _high figures put VWWL off its tap by the wwl_error limit, on the side that
# hurts each margin.
set wwl_error 0.020
set shunt ".options rshunt=1e12 reltol=1e-4"

proc code_levels {supply} {
    lmap code [osamar::indices 8] {expr {(0.72 + 0.03 * $code) * $supply}}
}

proc write_file {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# a subcircuit's text from the netlists, and its devices as {name type}
proc subcircuit {name} {
    global netlists
    foreach path $netlists {
        set lines {}
        set inside 0
        foreach line [split [read [set file [open $path]]] \n] {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
                set inside 1
            }
            if {$inside} {
                lappend lines $line
                if {[regexp -nocase {^\.ends} $line]} {
                    break
                }
            }
        }
        close $file
        if {$lines ne {}} {
            return [join $lines \n]
        }
    }
    error "no .subckt $name in $netlists"
}

proc devices {name} {
    set found {}
    foreach line [split [subcircuit $name] \n] {
        if {[regexp -nocase {^(x\S+)\s.*\ssg13_lv_(nmos|pmos)\s} $line - device type]} {
            lappend found [string tolower $device] $type
        }
    }
    if {$found eq {}} {
        error "no kit MOS in $name"
    }
    return $found
}

# the same subcircuit with its draws switched off, to take copied values
proc frozen {name} {
    set lines {}
    foreach line [split [subcircuit $name] \n] {
        if {[regexp -nocase {^x\S+\s.*\ssg13_lv_(nmos|pmos)\s} $line]} {
            append line " mm_ok=0"
        }
        lappend lines $line
    }
    regsub -nocase "^\\.subckt $name " [join $lines \n] ".subckt ${name}_copy " text
    return $text
}

# cell 0's write path: the cell, its write driver and its row's WWL driver
set copied [dict create xc0 bitcell xw0 wdrv xr0 wwldrv]
proc parameter_names {} {
    global copied
    set names {}
    dict for {instance cell} $copied {
        foreach {device type} [devices $cell] {
            foreach parameter {w l delvto factuo} {
                lappend names "@n.$instance.$device.nsg13_lv_$type\[$parameter\]"
            }
        }
    }
    return $names
}

proc read_parameters {sessionName names} {
    upvar 1 $sessionName session
    set values [dict create]
    foreach name $names {
        set answer [join [osamar::command session "print $name"] \n]
        regexp {\[(\w+)\]$} $name - parameter
        dict set values $name [osamar::printed_value $answer $parameter]
    }
    return $values
}

# The copy is applied again after every reset, which drops alters.
proc apply_copy {sessionName drawn} {
    upvar 1 $sessionName session
    set text ""
    dict for {name value} $drawn {
        append text "alter $name=$value\n"
    }
    osamar::command session $text
    osamar::same_values $drawn [read_parameters session [dict keys $drawn]]
}

# die
# 16 rows of 16 cells, each row on its own WWL driver stage and each cell on its own bitline
# pair and write driver. Every cell starts at the inverse of the checkerboard, and one run
# writes the checkerboard and then its inverse at one level, so each cell is written both
# ways from a known state. The precharge phase is cut to 3.3 ns, which restores the bitlines.
set period 13
proc cycle_times {cycle} {
    global period
    set start [expr {1 + $period * $cycle}]
    list $start [expr {$start + 0.2}] [expr {$start + 9.7}] [expr {$start + 9.9}] [expr {$start + 10.5}]
}
set enable {}
set precharge {}
foreach cycle {0 1} {
    lassign [cycle_times $cycle] start on off end
    lappend enable $on "{vsup}" $off 0
    lappend precharge $start "{vsup}" $end 0
}
lassign [cycle_times 0] - - - - data_change
lassign [cycle_times 2] die_stop
set deck "* margins: 256-cell die\n[osamar::header 1]\n$includes\n"
append deck ".param vsup=$trim_vdd\n.temp $temp\n$shunt\n"
append deck "vsup vdd 0 {vsup}\nvwwl vwwl 0 [expr {0.72 * $trim_vdd}]\nvsel sel_s 0 {vsup}\n"
append deck "vwwe wwe_s 0 [osamar::pwl 0 $enable]\nvwen wen_s 0 [osamar::pwl 0 $enable]\n"
append deck "vpchb pchb_s 0 [osamar::pwl 0 $precharge]\n"
append deck "vda da_s 0 [osamar::pwl {{vsup}} [list $data_change 0]]\nvdb db_s 0 [osamar::pwl 0 [list $data_change {{vsup}}]]\n"
for {set row 0} {$row < 16} {incr row} {
    append deck "rwwe$row wwe_s wwe$row 500\nrpl$row sel_s pl$row 500\nrph$row sel_s ph$row 500\n"
    append deck "xr$row wwe$row pl$row ph$row vwwl wwl$row vdd 0 wwldrv\nxwl$row wwl$row 0 cparasitic c=$wordline_c\n"
}
set pattern {}
set ic {}
for {set cell 0} {$cell < 256} {incr cell} {
    set row [expr {$cell / 16}]
    set bit [osamar::checker $row [expr {$cell % 16}]]
    lappend pattern $bit
    append deck "xc$cell wwl$row 0 wbl$cell wblb$cell vdd q$cell qb$cell vdd 0 bitcell\n"
    append deck "xw$cell pchb$cell wen$cell d$cell wbl$cell wblb$cell vdd 0 wdrv\n"
    append deck "rp$cell pchb_s pchb$cell 500\nre$cell wen_s wen$cell 500\nrd$cell d[expr {$bit ? "a" : "b"}]_s d$cell 500\n"
    append deck "xl$cell wbl$cell 0 cparasitic c=$bitline_c\nxlb$cell wblb$cell 0 cparasitic c=$bitline_bar_c\n"
    lappend ic "v(q$cell)=[expr {(1 - $bit) * $trim_vdd}] v(qb$cell)=[expr {$bit * $trim_vdd}]"
}
set inverse [lmap bit $pattern {expr {1 - $bit}}]
append deck ".ic [join $ic "\n+ "]\n"
append deck ".save [join [lmap cell [osamar::indices 256] {string cat v(q$cell)}]]\n.end\n"
write_file [file join $dir die.sp] $deck

# one-cell deck
# Cell 0, its write driver and its WWL driver with the die's own draws copied in, the row's
# other 15 cells as WWL load. Each transient writes 0 at VDD, 1 at level lvl1, 1 at VDD and
# 0 at level lvl0 in the die's own cycles, so both directions start from a known state.
set deck "* margins: cell 0 of the die\n[osamar::header 1]\n"
foreach cell {bitcell wdrv wwldrv} {
    append deck [frozen $cell]\n
}
append deck ".param vsup=$vdd\n.temp $temp\n$shunt\n"
append deck "vsup vdd 0 {vsup}\n"
set enable {}
set precharge {}
set select [dict create full {} one {} zero {}]
foreach cycle {0 1 2 3} kind {full one full zero} {
    lassign [cycle_times $cycle] start on off end
    lappend enable $on "{vsup}" $off 0
    lappend precharge $start "{vsup}" $end 0
    dict for {name changes} $select {
        dict set select $name [concat $changes [expr {$cycle ? $start - $period + 10.5 : 0}] [expr {$name eq $kind}]]
    }
}
lassign [cycle_times 2] second_sample
lassign [cycle_times 4] cell_stop
proc wave {changes} {
    lassign $changes - start
    osamar::pwl $start [lrange $changes 2 end]
}
append deck "vwwe wwe_s 0 dc {vsup} [osamar::pwl 0 $enable]\n"
append deck "vwen wen_s 0 dc {vsup} [osamar::pwl 0 $enable]\n"
append deck "vpchb pchb_s 0 dc {vsup} [osamar::pwl 0 $precharge]\n"
append deck "vd d_s 0 dc {vsup} [osamar::pwl 0 [list [lindex [cycle_times 0] 4] {{vsup}} [lindex [cycle_times 2] 4] 0]]\n"
foreach name {full one zero} {
    append deck "v$name $name 0 dc [expr {$name eq "one"}] [wave [dict get $select $name]]\n"
}
append deck "vlevel1 lvl1 0 dc {vsup}\nvlevel0 lvl0 0 dc {vsup}\n"
append deck "bwwl vwwl 0 v=v(full)*v(vdd)+v(one)*v(lvl1)+v(zero)*v(lvl0)\n"
append deck "vsel sel_s 0 {vsup}\nrpl sel_s pl 500\nrph sel_s ph 500\nrwwe wwe_s wwe 500\n"
append deck "rp pchb_s pchb 500\nre wen_s wen 500\nrd d_s d 500\n"
append deck "xr0 wwe pl ph vwwl wwl vdd 0 wwldrv_copy\nxwl wwl 0 cparasitic c=$wordline_c\n"
append deck "xc0 wwl 0 wbl wblb vdd q qb vdd 0 bitcell_copy\nxw0 pchb wen d wbl wblb vdd 0 wdrv_copy\n"
append deck "xl wbl 0 cparasitic c=$bitline_c\nxlb wblb 0 cparasitic c=$bitline_bar_c\n"
set ic [list "v(q)=0" "v(qb)={vsup}"]
for {set load 1} {$load < 16} {incr load} {
    append deck "xk$load wwl 0 vdd vdd vdd k$load kb$load vdd 0 bitcell_copy\n"
    lappend ic "v(k$load)=[expr {$load % 2 ? 0 : $vdd}]" "v(kb$load)=[expr {$load % 2 ? $vdd : 0}]"
}

# butterfly rig: both bitlines held at VDD and the forcing sources, open while cell 0 is written
append deck "rh wbl vdd 1e12\nrhb wblb vdd 1e12\n"
append deck "vfq fq 0 0\nrfq q fq 1e12\nvfqb fqb 0 0\nrfqb qb fqb 1e12\n"
append deck ".ic [join $ic "\n+ "]\n.save v(q) v(qb)\n.end\n"
write_file [file join $dir cell0.sp] $deck

set die [osamar::session [file join $dir die.sp]]
set drawn [read_parameters die [parameter_names]]
set cell0 [osamar::session [file join $dir cell0.sp]]
puts "copied_values = [apply_copy cell0 $drawn]"

# A reset restores the deck's .temp, so the temperature is set after it.
proc set_condition {sessionName supply temperature} {
    upvar 1 $sessionName session
    global drawn
    osamar::command session "alterparam vsup=$supply\nreset\noption temp=$temperature"
    apply_copy session $drawn
}

# real 9.5 ns pulse on cell 0, both directions bisected together
proc dynamic_trips {sessionName supply} {
    upvar 1 $sessionName session
    set brackets [dict create 1 [list [expr {0.5 * $supply}] $supply] 0 [list [expr {0.5 * $supply}] $supply]]
    for {set step 0} {$step < 8} {incr step} {
        set trials [dict map {bit bracket} $brackets {osamar::midpoint $bracket}]
        set results [pulse_writes session [dict get $trials 1] [dict get $trials 0] $supply]
        foreach bit {1 0} passed $results {
            dict set brackets $bit [osamar::bisect [dict get $brackets $bit] [dict get $trials $bit] $passed]
        }
    }
    set lowest [dict map {bit bracket} $brackets {lindex $bracket 1}]
    if {[dict get $lowest 1] == $supply || [dict get $lowest 0] == $supply} {
        foreach bit {1 0} passed [pulse_writes session $supply $supply $supply] {
            if {!$passed} {
                error "cell 0 is not written to $bit by a pulse at VDD"
            }
        }
    }
    return [list [dict get $lowest 1] [dict get $lowest 0]]
}

# A transient that stops on a too small time step is run once more with a 0.1 ns step limit,
# which the one-cell deck of a die at sf needed at the hot trim (runs/mc, draw 1, seed 39).
proc transient {sessionName stop} {
    upvar 1 $sessionName session
    if {[catch {osamar::command session "tran 0.1n ${stop}n 0 1n"} message]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message $::errorInfo
        }
        puts "# a transient was run again with a 0.1 ns step limit"
        osamar::command session "tran 0.1n ${stop}n 0 0.1n"
    }
}

proc pulse_writes {sessionName level_1 level_0 supply} {
    upvar 1 $sessionName session
    global second_sample cell_stop
    osamar::command session "alter vlevel1 dc=$level_1\nalter vlevel0 dc=$level_0"
    transient session $cell_stop
    set values [osamar::values [join [osamar::command session "meas tran q1 find v(q) at=[expr {$second_sample - 0.05}]n\nmeas tran q0 find v(q) at=[expr {$cell_stop - 0.05}]n"] \n]]
    list [expr {[osamar::need $values q1] > 0.8 * $supply}] [expr {[osamar::need $values q0] < 0.2 * $supply}]
}

proc report_usage {sessionName name} {
    upvar 1 $sessionName session
    set text [join [osamar::command session "rusage totiter\nrusage time"] \n]
    if {![regexp {Total iterations\s*=\s*(\d+)} $text - iterations]
        || ![regexp {Total analysis time \(seconds\)\s*=\s*([0-9.]+)} $text - seconds]} {
        error "no rusage figures from $name: $text"
    }
    puts "${name}_iterations = $iterations"
    puts "${name}_analysis_s = $seconds"
}

# one code of the trim on the die: every cell written both ways; also whether cell 0 was
proc die_passes {sessionName level} {
    upvar 1 $sessionName session
    global die_stop trim_vdd pattern inverse period
    osamar::command session "alter vwwl dc=$level"
    transient session $die_stop
    set passed 1
    set cell_passed 1
    foreach time [list [expr {$die_stop - $period}] $die_stop] expected [list $pattern $inverse] {
        set text ""
        foreach cell [osamar::indices 256] {
            append text "meas tran s$cell find v(q$cell) at=[expr {$time - 0.05}]n\n"
        }
        set values [osamar::values [join [osamar::command session $text] \n]]
        set states [lmap cell [osamar::indices 256] {osamar::need $values s$cell}]
        set passed [expr {$passed && [osamar::write_passed $expected $states $trim_vdd]}]
        set cell_passed [expr {$cell_passed && [osamar::write_passed [lindex $expected 0] [lindex $states 0] $trim_vdd]}]
    }
    list $passed $cell_passed
}

# trim at 1.08 V
# The pass is monotonic in the code. Codes at which cell 0 alone fails with 5 mV to spare are
# failures of the die and are not simulated. The search starts at the lowest code 40 mV or more
# above cell 0's level, where the die's worst cell usually sits, and stops once c0 is bracketed.
set spread 0.040
set codes [code_levels $trim_vdd]
set resolution [expr {$trim_vdd / 256}]
set c0 [dict create]
foreach {side trim_temp} $trim_temps {
    set_condition cell0 $trim_vdd $trim_temp
    set dynamic [osamar::worse_direction {*}[dynamic_trips cell0 $trim_vdd]]
    puts "cell0_dynamic_${side}_mv = [format %.1f [expr {$dynamic * 1e3}]]"

    osamar::command die "option temp=$trim_temp"
    set results [osamar::known_fails $codes $dynamic 0.005]
    set known [dict keys $results]
    set first [osamar::first_code $codes $dynamic $spread]
    while {[set code [osamar::next_code $results $first]] ne {}} {
        set level [lindex $codes $code]
        lassign [die_passes die $level] passed cell_passed
        dict set results $code $passed

        # cell 0 in the die must agree with its copy wherever the copy's bisection is sure
        if {abs($level - $dynamic) > $resolution && $cell_passed != ($level > $dynamic)} {
            error "cell 0 [expr {$cell_passed ? "writes" : "fails"}] in the die at [format %.1f [expr {$level * 1e3}]] mV, its copy writes from [format %.1f [expr {$dynamic * 1e3}]] mV"
        }
    }
    puts "trim search $side, pass by code: [join [lmap {code passed} [lsort -stride 2 -integer $results] {string cat $code=$passed[expr {$code in $known ? "(cell 0)" : ""}]}]]"
    dict set c0 $side [osamar::search_c0 $results]

    # MARGINS_SKIP_CHECK=1 (runs/skip_check) also runs the die at the highest code that the
    # cell 0 rule skipped, where cell 0 and so the die must fail
    if {[info exists ::env(MARGINS_SKIP_CHECK)] && $known ne {}} {
        set skipped [tcl::mathfunc::max {*}$known]
        lassign [die_passes die [lindex $codes $skipped]] passed cell_passed
        puts "skip_check_$side: code $skipped, die [expr {$passed ? "writes" : "fails"}], cell 0 [expr {$cell_passed ? "writes" : "fails"}]"
        puts "skip_check_${side}_ok = [expr {!$passed && !$cell_passed}]"
        if {$passed || $cell_passed} {
            error "code $skipped was skipped by the cell 0 rule, but cell 0 writes in the die there"
        }
    }
}
set fused [osamar::fused_code [dict get $c0 cold] [dict get $c0 hot]]
set code [expr {$fused < 0 ? 7 : $fused}]
puts "c0_cold = [dict get $c0 cold]"
puts "c0_hot = [dict get $c0 hot]"
puts "fused_code = $fused"
puts "rejected = [expr {$fused < 0}]"
report_usage die die
osamar::finish die

# fresh write margin at the corner's supply and temperature
set_condition cell0 $vdd $temp
set fused_level [lindex [code_levels $vdd] $code]
lassign [dynamic_trips cell0 $vdd] lowest_1 lowest_0
puts "wwl_min_write1_mv = [format %.1f [expr {$lowest_1 * 1e3}]]"
puts "wwl_min_write0_mv = [format %.1f [expr {$lowest_0 * 1e3}]]"
set write_margin [expr {$fused_level - [osamar::worse_direction $lowest_1 $lowest_0]}]
puts "wm_fresh_mv = [format %.2f [expr {$write_margin * 1e3}]]"
puts "wm_fresh_low_mv = [format %.2f [expr {($write_margin - $wwl_error) * 1e3}]]"

# aged half-select SNM: WWL at the fused level, both bitlines held at VDD through 10 ohm, no
# pull-down
osamar::command cell0 "alter vlevel1 dc=$fused_level\nalter vwen dc=0\nalter rh 10\nalter rhb 10"
set step [format %.4g [expr {$vdd / 120}]]
set margins [dict create]
foreach stored {1 0} aged {{xm1 xm4} {xm3 xm2}} {
    set text ""
    set checks {}
    foreach {device type} [devices bitcell] {
        if {$device in {xm1 xm2 xm3 xm4}} {
            set name "@n.xc0.$device.nsg13_lv_$type\[delvto\]"
            set shift [expr {$device in $aged ? 0.03 : 0}]
            append text "alter $name=[expr {[dict get $drawn $name] + $shift}]\n"
            lappend checks $device $name $shift
        }
    }
    osamar::command cell0 $text
    foreach {device name shift} $checks {
        set read [osamar::printed_value [join [osamar::command cell0 "print $name"] \n] delvto]
        osamar::aged_delvto [dict get $drawn $name] $read $shift
        if {$shift} {
            puts "aged_q${stored}_${device}_delvto_mv = [format %.3f [expr {$read * 1e3}]]"
        }
    }
    foreach case {fused high} level [list $fused_level [expr {$fused_level + $wwl_error}]] {
        set forced [file join $dir butterfly_${case}_${stored}_q.txt]
        set read [file join $dir butterfly_${case}_${stored}_qb.txt]
        osamar::command cell0 "alter vlevel1 dc=$level"
        osamar::command cell0 "alter rfq 1e-3\ndc vfq 0 $vdd $step\nwrdata $forced v(qb)\nalter rfq 1e12"
        osamar::command cell0 "alter rfqb 1e-3\ndc vfqb 0 $vdd $step\nwrdata $read v(q)\nalter rfqb 1e12"
        set margin [osamar::lobe_margin $stored [osamar::largest_square [osamar::read_curve $forced] [osamar::read_curve $read]]]
        puts "hs_snm_[expr {$case eq "high" ? "high_" : ""}]q${stored}_mv = [format %.2f [expr {$margin * 1e3}]]"
        dict lappend margins $case $margin
    }
}
report_usage cell0 cell0
osamar::finish cell0
puts "hs_snm_aged_mv = [format %.2f [expr {[osamar::aged_snm {*}[dict get $margins fused]] * 1e3}]]"
puts "hs_snm_aged_high_mv = [format %.2f [expr {[osamar::aged_snm {*}[dict get $margins high]] * 1e3}]]"
