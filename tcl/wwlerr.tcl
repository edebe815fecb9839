namespace eval osamar {

    # a finite number (string is double also takes nan and inf)
    proc is_number {value} {
        return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
            && ![string match -nocase *inf* $value]}]
    }

    # columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
    proc read_columns {path} {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set lines [split [read -nonewline $channel] \n]
        close $channel
        set names {}
        set rows {}
        foreach line $lines {
            set line [string trim $line]
            if {$line eq ""} {
                continue
            }
            if {$names eq ""} {
                set names $line
                continue
            }
            if {[llength $line] != [llength $names]} {
                error "$path: row with [llength $line] values under [llength $names] names"
            }
            foreach value $line {
                if {![is_number $value]} {
                    error "$path: '$value' is not a number"
                }
            }
            lappend rows $line
        }
        if {[llength $rows] < 2} {
            error "$path: fewer than two rows of data"
        }
        set columns [dict create]
        foreach name $names {
            dict set columns $name {}
        }
        foreach row $rows {
            foreach name $names value $row {
                dict lappend columns $name $value
            }
        }
        return $columns
    }

    proc check_waves {time vwwl vtap ratio} {
        if {![is_number $ratio] || $ratio <= 0} {
            error "divider ratio '$ratio' must be a positive number"
        }
        set count [llength $time]
        if {$count < 2 || [llength $vwwl] != $count || [llength $vtap] != $count} {
            error "time, VWWL and V(tap) need the same number of samples (at least two)"
        }
        foreach value [concat $time $vwwl $vtap] {
            if {![is_number $value]} {
                error "'$value' is not a number"
            }
        }
    }

    # largest |VWWL - V(tap)/ratio| over windows {start end label}; returns error, time, label and signed value
    proc worst_error {time vwwl vtap ratio windows} {
        check_waves $time $vwwl $vtap $ratio
        if {[llength $windows] == 0} {
            error "no windows"
        }
        set worst -1.0
        set result {}
        foreach window $windows {
            lassign $window start end label
            if {![is_number $start] || ![is_number $end] || $end <= $start} {
                error "window '$window' is not a start below its end"
            }
            set found 0
            foreach t $time v $vwwl tap $vtap {
                if {$t < $start || $t > $end} {
                    continue
                }
                incr found
                set value [expr {$v - double($tap) / $ratio}]
                if {abs($value) > $worst} {
                    set worst [expr {abs($value)}]
                    set result [dict create error $worst time $t label $label value $value]
                }
            }
            if {$found == 0} {
                error "window '$window' holds no sample"
            }
        }
        return $result
    }

    # time after start until |VWWL - V(tap)/ratio| stays within tolerance up to end; settled is 0
    # when the band is still exceeded at end, and time is then the whole window
    proc settle_time {time vwwl vtap ratio start end tolerance} {
        check_waves $time $vwwl $vtap $ratio
        if {$end <= $start || $tolerance <= 0} {
            error "settle window $start..$end or tolerance $tolerance is not usable"
        }
        set last_out ""
        set previous ""
        set found 0
        foreach t $time v $vwwl tap $vtap {
            if {$t < $start || $t > $end} {
                continue
            }
            incr found
            set value [expr {abs($v - double($tap) / $ratio)}]
            if {$value > $tolerance} {
                set last_out [list $t $value]
                set previous ""
            } elseif {$last_out ne "" && $previous eq ""} {
                # interpolate the crossing into the band
                lassign $last_out t_out e_out
                set crossing [expr {$t_out + ($t - $t_out) * ($e_out - $tolerance) / ($e_out - $value)}]
                set previous $crossing
            }
        }
        if {$found < 2} {
            error "settle window $start..$end holds fewer than two samples"
        }
        if {$last_out eq ""} {
            return [dict create time 0.0 settled 1]
        }
        if {$previous eq ""} {
            return [dict create time [expr {$end - $start}] settled 0]
        }
        return [dict create time [expr {$previous - $start}] settled 1]
    }

    # schedule written by the wwl deck, times in ns: "step TIME FROM TO START END" for each
    # code step and the window after it, "window 0 0 0 START END" for the code 0 window before
    # the first step, and "enable TIME"
    proc read_schedule {path} {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path r]
        set lines [split [read -nonewline $channel] \n]
        close $channel
        set window {}
        set enable {}
        set steps {}
        set last 0.0
        foreach line $lines {
            if {[string trim $line] eq ""} {
                continue
            }
            if {[catch {lrange $line 1 end} values]} {
                error "$path: '$line' is garbled"
            }
            set sizes {window 5 step 5 enable 1}
            set keyword [lindex $line 0]
            if {![dict exists $sizes $keyword] || [llength $values] != [dict get $sizes $keyword]} {
                error "$path: '$line' is garbled"
            }
            foreach value $values {
                if {![is_number $value] || $value < 0} {
                    error "$path: '$line' is garbled"
                }
            }
            switch -- $keyword {
                window {
                    lassign $values time from to start end
                    check_codes $path $line $from $to
                    if {$window ne "" || $end <= $start} {
                        error "$path: '$line' is a second window or ends before it starts"
                    }
                    set window [list $start $end]
                }
                step {
                    lassign $values time from to start end
                    check_codes $path $line $from $to
                    if {$time < $last || $start < $time || $end <= $start} {
                        error "$path: '$line' is out of order"
                    }
                    set last $end
                    lappend steps [list $time $from $to $start $end]
                }
                enable {
                    if {$enable ne ""} {
                        error "$path: a second enable time"
                    }
                    set enable $values
                }
            }
        }
        if {$window eq "" || $enable eq "" || [llength $steps] == 0} {
            error "$path: the code 0 window, the enable time or the steps are missing"
        }
        if {$enable >= [lindex $window 0] || [lindex $window 1] > [lindex $steps 0 0]} {
            error "$path: the code 0 window must lie between the enable and the first step"
        }
        return [dict create window $window enable $enable steps $steps]
    }

    proc check_codes {path line args} {
        foreach code $args {
            if {![string is integer -strict $code] || $code < 0 || $code > 7} {
                error "$path: '$line' has a code outside 0 to 7"
            }
        }
    }

    # measured windows of a schedule as {start end label}, in s
    proc schedule_windows {schedule} {
        lassign [dict get $schedule window] start end
        set windows [list [list [expr {$start * 1e-9}] [expr {$end * 1e-9}] "code 0"]]
        foreach step [dict get $schedule steps] {
            lassign $step time from to start end
            lappend windows [list [expr {$start * 1e-9}] [expr {$end * 1e-9}] "$from to $to"]
        }
        return $windows
    }
}
