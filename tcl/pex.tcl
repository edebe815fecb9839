# the extracted column's write and read sequence and its scoring

# every row written with 1 and read, then written with 0 and read, then every row read again,
# as {kind row value} a cycle; the other rows hold 0 throughout
proc osamar::pex_cycles {rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "row count is not a positive integer: '$rows'"
    }
    set cycles {}
    for {set row 0} {$row < $rows} {incr row} {
        foreach value {1 0} {
            lappend cycles [list write $row $value] [list read $row $value]
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [list read $row 0]
    }
    return $cycles
}

# Scores the reads: both samples of every read (r<index>_a, r<index>_p) must sit at the
# value's rail within 0.2 VDD, and every read of 0 that follows a read of 1 has a delay
# (t<index>, RWL 50 % to output 50 %, in s), since only there does the output fall. The
# result holds bits_ok, reads, the slowest row and its delay in ns.
proc osamar::pex_score {values vdd cycles} {
    if {![finite $vdd] || $vdd <= 0} {
        error "vdd must be a positive number: '$vdd'"
    }
    set ok 0
    set reads 0
    set misses {}
    set slowest {}
    set delay {}
    set previous {}
    set index 0
    foreach cycle $cycles {
        lassign $cycle kind row value
        if {$kind ni {write read}} {
            error "cycle $index is neither a write nor a read: '$kind'"
        }
        if {$kind eq "read"} {
            incr reads
            set good 1
            foreach check {a p} {
                set volts [need $values r${index}_$check]
                if {[level $volts $vdd] ne $value} {
                    set good 0
                    lappend misses "cycle $index row $row sample $check: [format %.3f $volts] V, expected $value"
                }
            }
            incr ok $good
            if {$value == 0 && $previous == 1} {
                set time [need $values t$index]
                if {![finite $time] || $time <= 0} {
                    error "cycle $index row $row: read delay $time is not a positive number"
                }
                if {$delay eq {} || $time > $delay} {
                    set delay $time
                    set slowest $row
                }
            }
            set previous $value
        }
        incr index
    }
    if {$delay eq {}} {
        error "no read of 0 after a read of 1 in the cycles"
    }
    dict create bits_ok $ok reads $reads slowest_row $slowest read_ns [expr {$delay * 1e9}] misses $misses
}
