# the func sequence: stimulus of the whole macro and the scoring of its reads

source [file join [file dirname [info script]] column.tcl]

namespace eval osamar {
    variable period 20.0
    variable edge 0.1
}

# piecewise-linear source text from a start value and {time value} changes, in ns
proc osamar::pwl {start changes} {
    variable edge
    set points [list 0 $start]
    set last $start
    foreach {time value} $changes {
        if {$value eq $last} {
            continue
        }
        lappend points [format %.7gn $time] $last [format %.7gn [expr {$time + $edge}]] $value
        set last $value
    }
    return "pwl([join $points { }])"
}

proc osamar::checker {row column} {
    expr {($row + $column) % 2}
}

# the 96 cycles: a list of {kind row enables data expected} a cycle
proc osamar::cycles {} {
    set cycles {}
    set stored [dict create]
    for {set row 0} {$row < 16} {incr row} {
        set word [lmap column [osamar::indices 16] {checker $row $column}]
        lappend cycles [list write $row {1 1} $word]
        dict set stored $row $word
        lappend cycles [list read $row {0 0} {} $word]
    }
    foreach phase {2 4} {
        for {set row 0} {$row < 16} {incr row} {
            set byte [expr {$phase == 2 ? $row % 2 : 1 - $row % 2}]
            set enables [expr {$byte == 0 ? {1 0} : {0 1}}]
            set inverse [lmap column [osamar::indices 16] {expr {1 - [checker $row $column]}}]
            lappend cycles [list write $row $enables $inverse]
            set word [dict get $stored $row]
            for {set column [expr {8 * $byte}]} {$column < 8 * $byte + 8} {incr column} {
                lset word $column [lindex $inverse $column]
            }
            dict set stored $row $word
        }
        for {set row 0} {$row < 16} {incr row} {
            lappend cycles [list read $row {0 0} {} [dict get $stored $row]]
        }
    }
    return $cycles
}

proc osamar::indices {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

# the bench around the macro for a list of {kind row enables data} cycles, from an operating
# point with EN high
# Cells start at the inverse of the checkerboard, so the first pass flips every cell.
proc osamar::bench_deck {vdd temp code cycles options save before after} {
    variable period
    set count [llength $cycles]
    set stop [expr {$count * $period + 10}]
    set text ".param vsup=$vdd\n.temp $temp\n.options method=gear klu rshunt=1e12$options\n"
    append text "vsup vdd 0 {vsup}\n"

    # pins
    set pins {}
    for {set bit 0} {$bit < 16} {incr bit} {lappend pins d$bit}
    set ports "vdd 0 clk en ibias tcode0 tcode1 tcode2 a0 a1 a2 a3 we re bwe0 bwe1 [join $pins] "
    append ports [join [lmap bit [osamar::indices 16] {string cat q$bit}]]
    append text "xdut $ports osamar\n"

    # clock high first: precharge, then access
    set half [expr {$period / 2}]
    append text "vclk clk_s 0 pulse({vsup} 0 [format %gn $half] 0.1n 0.1n [format %gn [expr {$half - 0.1}]] [format %gn $period])\n"
    append text "rclk clk_s clk 500\n"
    append text "ven en_s 0 {vsup}\nren en_s en 500\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? "{vsup}" : "0"}]
        append text "vtc$bit tcode${bit}_s 0 $level\nrtc$bit tcode${bit}_s tcode$bit 500\n"
    }

    # bias current from a source of 50 Mohm
    append text "ibias vdd ibias 5u\nrbias vdd ibias 50meg\n"

    # inputs change 2 ns into each precharge
    set waves [dict create]
    foreach name [list a0 a1 a2 a3 we re bwe0 bwe1 {*}$pins] {
        dict set waves $name {}
    }
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind row enables data
        if {$kind ni {write read}} {
            error "cycle $index is neither a write nor a read: '$kind'"
        }
        set time [expr {$index * $period + 2}]
        set values [dict create we [expr {$kind eq "write"}] re [expr {$kind eq "read"}] \
                        bwe0 [lindex $enables 0] bwe1 [lindex $enables 1]]
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set values a$bit [expr {($row >> $bit) & 1}]
        }
        if {$kind eq "write"} {
            for {set bit 0} {$bit < 16} {incr bit} {
                dict set values d$bit [lindex $data $bit]
            }
        }
        dict for {name value} $values {
            dict lappend waves $name $time [expr {$value ? "{vsup}" : 0}]
        }
        incr index
    }
    dict for {name changes} $waves {
        set first [lindex $changes 1]
        append text "v_$name ${name}_s 0 [pwl [expr {$first eq {} ? 0 : $first}] [lrange $changes 2 end]]\n"
        append text "r_$name ${name}_s $name 500\n"
    }

    # next stage on each output, on a supply of its own so that power is the macro's
    append text "vload vddl 0 {vsup}\n"
    for {set bit 0} {$bit < 16} {incr bit} {
        append text "xqp$bit qn$bit q$bit vddl vddl sg13_lv_pmos w=0.3u l=0.13u\n"
        append text "xqn$bit qn$bit q$bit 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"
        append text "xqw$bit q$bit 0 cparasitic c=5f\n"
    }

    # cell states
    set ic {}
    for {set column 0} {$column < 16} {incr column} {
        for {set row 0} {$row < 16} {incr row} {
            set q [expr {1 - [checker $row $column]}]
            lappend ic "v(xdut.xcol$column.q$row)=[expr {$q * $vdd}]" "v(xdut.xcol$column.qb$row)=[expr {(1 - $q) * $vdd}]"
        }
        lappend ic "v(xdut.xsa$column.qs)=0"
    }
    append text ".ic [join $ic "\n+ "]\n"
    append text ".save [join [lmap bit [osamar::indices 16] {string cat v(q$bit)}]] $save\n"

    # run and sample every read twice: at the end of its access and late in the next precharge
    append text ".control\n"
    append text $before
    append text "tran 0.1n [format %gn $stop] 0 1n\n"
    append text $after
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "read"} {
            foreach check {a p} offset [list [expr {$period - 0.5}] [expr {$period + $half - 1}]] {
                set time [format %gn [expr {$index * $period + $offset}]]
                for {set bit 0} {$bit < 16} {incr bit} {
                    append text "meas tran r${index}_${bit}_$check find v(q$bit) at=$time\n"
                }
            }
        }
        incr index
    }
    append text ".endc\n.end\n"
    return $text
}

# the func sequence with the write-weak cell, fresh or aged, and the power window; devices
# is the column's cell map from column_devices
proc osamar::macro_bench {vdd temp code mode devices} {
    variable period
    set aged [expr {$mode eq "aged" ? [dict keys [aged_devices [checker 15 15]]] : {}}]
    set before ""
    if {$mode eq "aged"} {
        append before [aging_lines $devices]
        foreach name [aged_names $devices] {
            append before "print $name\[delvto\]\n"
        }
    }
    append before [weak_lines xdut.xcol15 [dict get $devices 15] $aged]
    set after "meas tran ivdd_p1 avg i(vsup) from=0 to=[format %gn [expr {32 * $period}]]\n"
    bench_deck $vdd $temp $code [cycles] "" i(vsup) $before $after
}

# the aged devices read back from the macro: row 0 of column 0 (stores 0) and of column 1
# (stores 1)
proc osamar::aged_names {devices} {
    set names {}
    foreach column {0 1} {
        foreach {device type} [aged_devices [checker 0 $column]] {
            lappend names [psp_name xdut.xcol$column [dict get $devices 0] $device]
        }
    }
    return $names
}

# +30 mV |Vt| on the pull-up and pull-down that hold the stored checkerboard
proc osamar::aging_lines {devices} {
    set text ""
    for {set column 0} {$column < 16} {incr column} {
        for {set row 0} {$row < 16} {incr row} {
            append text [aging xdut.xcol$column [dict get $devices $row] [checker $row $column]]
        }
    }
    return $text
}

# the ON pull-up and ON pull-down of a cell storing q; delvto is zero in a corner run
proc osamar::aged_devices {q} {
    expr {$q ? {xm1 pmos xm4 nmos} : {xm3 pmos xm2 nmos}}
}

# Tcl takes nan and inf as doubles
proc osamar::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# the aged devices named, each read back once at 30 mV after the alter; delvto is zero in a
# corner run
proc osamar::check_aged {log where names} {
    if {![llength $names]} {
        error "$where: no aged device to check"
    }
    set printed [regexp -all -inline -line -nocase {^(@n\.\S+)\[delvto\]\s*=\s*(\S+)} $log]
    foreach name $names {
        set values {}
        foreach {- found value} $printed {
            if {[string equal -nocase $found $name]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "$where: $name\[delvto\] printed [llength $values] times, not once"
        }
        set value [lindex $values 0]
        if {![finite $value] || abs($value - 0.03) > 1e-9} {
            error "$where: $name has delvto = $value, not 0.03"
        }
    }
}

proc osamar::aging {prefix cell q} {
    set text ""
    foreach {device type} [aged_devices $q] {
        append text "alter [psp_name $prefix $cell $device]\[delvto\]=0.03\n"
    }
    return $text
}

# bits read right at both samples, of 768
proc osamar::score {values vdd} {
    set ok 0
    set misses {}
    set index 0
    foreach cycle [cycles] {
        lassign $cycle kind row enables data expected
        if {$kind eq "read"} {
            for {set bit 0} {$bit < 16} {incr bit} {
                set want [lindex $expected $bit]
                set good 1
                foreach check {a p} {
                    set volts [need $values r${index}_${bit}_$check]
                    if {!($want ? $volts > 0.8 * $vdd : $volts < 0.2 * $vdd)} {
                        set good 0
                        lappend misses "cycle $index row $row bit $bit sample $check: [format %.3f $volts] V, expected $want"
                    }
                }
                incr ok $good
            }
        }
        incr index
    }
    return [dict create bits_ok $ok misses $misses]
}

# The write-weak cell stands for the worst of a die's 256 cells, since a corner run has no
# mismatch: its write-1 path is shifted 3 sigma of the write trip along the most probable
# direction, from the sensitivities at sf in runs/weak_cell.
namespace eval osamar {
    variable weak_cell {
        xm2 nmos -0.0157 1.0028
        xm3 pmos -0.0009 1.0008
        xm5 nmos  0.0199 0.9979
        xm6 nmos  0.0669 0.9867
    }
}

# alter lines that shift a cell to the write-weak cell, on top of any aging of its devices,
# and print lines that read every shifted value back
proc osamar::weak_lines {prefix cell {aged {}}} {
    variable weak_cell
    set text ""
    foreach {device type delvto factuo} $weak_cell {
        set shift [expr {$device in $aged ? $delvto + 0.03 : $delvto}]
        set name [psp_name $prefix $cell $device]
        append text "alter $name\[delvto\]=$shift\nalter $name\[factuo\]=$factuo\n"
        append text "print $name\[delvto\]\nprint $name\[factuo\]\n"
    }
    return $text
}

# fails unless the log holds every shifted value of the write-weak cell as intended
proc osamar::check_weak {log prefix cell {aged {}}} {
    variable weak_cell
    foreach {device type delvto factuo} $weak_cell {
        set expected [dict create delvto [expr {$device in $aged ? $delvto + 0.03 : $delvto}] factuo $factuo]
        set name [psp_name $prefix $cell $device]
        foreach param {delvto factuo} {
            set pattern "^[string map {. \\.} $name]\\\[$param\\\]\\s*=\\s*(\\S+)"
            set found [regexp -all -inline -line -nocase $pattern $log]
            if {![llength $found]} {
                error "write-weak cell: $device $param was not read back"
            }
            foreach {- value} $found {
                if {![finite $value] || abs($value - [dict get $expected $param]) > 1e-9} {
                    error "write-weak cell: $device $param = $value, not [dict get $expected $param]"
                }
            }
        }
    }
}

# The test-mode sequence of make tmsweep: the checkerboard into every row, a read of the
# hammered row, count writes of one byte of that row with its inverse, then every row read.
# The read before the hammer keeps the pattern write of that row in view, because the hammer
# overwrites one byte of it.
proc osamar::hammer_cycles {row byte count} {
    if {![string is integer -strict $row] || $row < 0 || $row > 15} {
        error "hammered row is not 0 to 15: '$row'"
    }
    if {$byte ni {0 1}} {
        error "hammered byte is not 0 or 1: '$byte'"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "hammer count is not a positive integer: '$count'"
    }
    set cycles {}
    for {set r 0} {$r < 16} {incr r} {
        lappend cycles [list write $r {1 1} [lmap column [indices 16] {checker $r $column}]]
    }
    lappend cycles [list read $row {0 0} {}]
    set enables [expr {$byte == 0 ? {1 0} : {0 1}}]
    set inverse [lmap column [indices 16] {expr {1 - [checker $row $column]}}]
    for {set i 0} {$i < $count} {incr i} {
        lappend cycles [list write $row $enables $inverse]
    }
    for {set r 0} {$r < 16} {incr r} {
        lappend cycles [list read $r {0 0} {}]
    }
    return $cycles
}

# any sequence, fresh, with VWWL sampled before the first access to show that the operating
# point is at the code
proc osamar::sequence_bench {vdd temp code cycles devices} {
    # The tighter reltol keeps the time step from collapsing on ctrl's ACCB at tt, 1.08 V, -40 C.
    bench_deck $vdd $temp $code $cycles " reltol=1e-4" v(xdut.vwwl) [weak_lines xdut.xcol15 [dict get $devices 15]] \
        "meas tran vwwl_start find v(xdut.vwwl) at=5n\n"
}

# 1 above 0.8 VDD, 0 below 0.2 VDD, x between
proc osamar::level {volts vdd} {
    if {![finite $volts]} {
        error "read value is not a number: '$volts'"
    }
    expr {$volts > 0.8 * $vdd ? 1 : ($volts < 0.2 * $vdd ? 0 : "x")}
}

# Scores the reads of a cycle list. A bit last written by a write of its own byte must read
# that value (write pass). A bit half-selected since the last read of its row must read what
# that read found, so a bit the pattern write missed is a write failure and not also a flip
# (half-select pass). Both samples of a read count, and a level between 0.2 and 0.8 VDD fails.
proc osamar::hammer_score {values vdd cycles} {
    if {![finite $vdd] || $vdd <= 0} {
        error "vdd must be a positive number: '$vdd'"
    }
    set written [dict create]
    set seen [dict create]
    set half [dict create]
    set write 1
    set half_select 1
    set reads 0
    set misses {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind row enables data
        switch -exact -- $kind {
            write {
                foreach byte {0 1} {
                    for {set bit [expr {8 * $byte}]} {$bit < 8 * $byte + 8} {incr bit} {
                        if {[lindex $enables $byte]} {
                            dict set written $row $bit [lindex $data $bit]
                            dict unset half $row,$bit
                        } else {
                            dict set half $row,$bit 1
                        }
                    }
                }
            }
            read {
                incr reads
                for {set bit 0} {$bit < 16} {incr bit} {
                    if {![dict exists $written $row $bit]} {
                        error "cycle $index reads row $row bit $bit before it was written"
                    }
                    set flipped [dict exists $half $row,$bit]
                    if {$flipped && [dict exists $seen $row $bit]} {
                        set want [dict get $seen $row $bit]
                    } else {
                        set want [dict get $written $row $bit]
                    }
                    set found {}
                    foreach check {a p} {
                        set volts [need $values r${index}_${bit}_$check]
                        set got [level $volts $vdd]
                        lappend found $got
                        if {$got ne $want} {
                            set what [expr {$flipped ? "half-selected" : "written"}]
                            lappend misses "cycle $index row $row bit $bit sample $check ($what): [format %.3f $volts] V, expected $want"
                            if {$flipped} {
                                set half_select 0
                            } else {
                                set write 0
                            }
                        }
                    }
                    dict set seen $row $bit [expr {[lindex $found 0] eq [lindex $found 1] ? [lindex $found 1] : "x"}]
                    dict unset half $row,$bit
                }
            }
            default {
                error "cycle $index is neither a write nor a read: '$kind'"
            }
        }
        incr index
    }
    if {!$reads} {
        error "no read in the cycles"
    }
    return [dict create write $write half_select $half_select misses $misses]
}
