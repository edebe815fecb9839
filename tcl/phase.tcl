namespace eval osamar {

    proc check_number_list {name values} {
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$name: '$value' is not a number"
            }
        }
    }

    # loop gain T with T > 0 at low frequency for negative feedback; phases in degrees are
    # unwrapped here, so either a wrapped or a continuous phase can be given
    proc phase_margin {frequency magnitude_db phase_deg {low_phase_limit 60.0}} {
        set count [llength $frequency]
        if {$count < 2 || [llength $magnitude_db] != $count || [llength $phase_deg] != $count} {
            error "frequency, magnitude and phase need the same number of points (at least two)"
        }
        check_number_list frequency $frequency
        check_number_list magnitude $magnitude_db
        check_number_list phase $phase_deg
        set previous_f ""
        foreach f $frequency {
            if {$f <= 0 || ($previous_f ne "" && $f <= $previous_f)} {
                error "frequencies must be positive and rising"
            }
            set previous_f $f
        }

        set unwrapped {}
        set offset 0.0
        set previous ""
        foreach p $phase_deg {
            if {$previous ne ""} {
                while {$p + $offset - $previous > 180.0} { set offset [expr {$offset - 360.0}] }
                while {$p + $offset - $previous < -180.0} { set offset [expr {$offset + 360.0}] }
            }
            set previous [expr {$p + $offset}]
            lappend unwrapped $previous
        }
        # bring the low-frequency phase into (-180, 180]
        set first [lindex $unwrapped 0]
        set turns [expr {round(($first) / 360.0)}]
        set shift [expr {-360.0 * $turns}]

        # A negated loop starts near 180 deg and would print 180 deg too much, so the sweep
        # must start below the dominant pole with the phase near 0.
        set low_phase [expr {$first + $shift}]
        if {abs($low_phase) > $low_phase_limit} {
            error [format "low-frequency phase of %.1f deg is not within %.0f deg of 0: not negative feedback" \
                $low_phase $low_phase_limit]
        }

        set result {}
        for {set i 1} {$i < $count} {incr i} {
            set m0 [lindex $magnitude_db [expr {$i - 1}]]
            set m1 [lindex $magnitude_db $i]
            if {($m0 > 0) == ($m1 > 0)} {
                continue
            }
            set f0 [lindex $frequency [expr {$i - 1}]]
            set f1 [lindex $frequency $i]
            set p0 [lindex $unwrapped [expr {$i - 1}]]
            set p1 [lindex $unwrapped $i]
            set share [expr {double($m0) / ($m0 - $m1)}]
            set ugf [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $share * ($p1 - $p0) + $shift}]
            set margin [expr {180.0 + $phase}]
            if {$result eq "" || $margin < [dict get $result pm]} {
                set result [dict create ugf $ugf pm $margin]
            }
        }
        if {$result eq ""} {
            error "the loop gain does not cross 0 dB"
        }
        return $result
    }

    # margins of several loop-gain files (pairs of case name and wrdata path with frequency,
    # gain_db and gain_deg); returns each case's pm, ugf and dc_gain_db and the worst case's name
    proc loop_cases {files} {
        if {[llength $files] == 0 || [llength $files] % 2} {
            error "loop cases must be pairs of a name and a file"
        }
        set cases [dict create]
        set worst ""
        foreach {name path} $files {
            if {[dict exists $cases $name]} {
                error "loop case $name is given twice"
            }
            set columns [read_columns $path]
            foreach column {frequency gain_db gain_deg} {
                if {![dict exists $columns $column]} {
                    error "$path has no column $column"
                }
            }
            if {[catch {phase_margin [dict get $columns frequency] [dict get $columns gain_db] \
                    [dict get $columns gain_deg]} result]} {
                error "loop case $name: $result"
            }
            dict set result dc_gain_db [lindex [dict get $columns gain_db] 0]
            dict set cases $name $result
            if {$worst eq "" || [dict get $result pm] < [dict get $cases $worst pm]} {
                set worst $name
            }
        }
        return [dict create cases $cases worst $worst]
    }

    proc phase_margin_complex {frequency real imaginary} {
        check_number_list real $real
        check_number_list imaginary $imaginary
        if {[llength $real] != [llength $imaginary]} {
            error "real and imaginary parts differ in length"
        }
        set magnitude {}
        set phase {}
        foreach re $real im $imaginary {
            set size [expr {hypot($re, $im)}]
            if {$size == 0} {
                error "loop gain of zero"
            }
            lappend magnitude [expr {20.0 * log10($size)}]
            lappend phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        }
        return [phase_margin $frequency $magnitude $phase]
    }
}
