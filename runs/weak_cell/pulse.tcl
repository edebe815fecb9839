# pulse write levels of one cell, their sensitivity to every drawn parameter, and the write-weak point
# usage, from the project's root after make netlist: tclsh runs/weak_cell/pulse.tcl [corner ...]

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach name {kit sequence margins sensitivity} {
    source [file join $root tcl $name.tcl]
}

set worst_sigmas 3.0
set step_sigmas 2.0
set period 13

# bisection: the nominal trip from half VDD up, each moved trip within a window around it
set nominal_steps 14
set window 0.080
set window_steps 12

# shifts of the write-weak cell in tcl/sequence.tcl
set existing [dict create]
foreach {device type delvto factuo} $osamar::weak_cell {
    dict set existing $device delvto $delvto
    dict set existing $device factuo $factuo
}

# the cell's devices as {name type width length}, from its netlist
proc cell_devices {} {
    set path [lindex [osamar::netlists bitcell] 0]
    set text [read [set file [open $path]]]
    close $file
    set found {}
    foreach {- name type width length} [regexp -all -inline -line -nocase \
            {^(x\S+)\s.*\ssg13_lv_(nmos|pmos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $text] {
        lappend found [string tolower $name] $type [expr {$width * 1e-6}] [expr {$length * 1e-6}]
    }
    if {[llength $found] != 32} {
        error "expected 8 kit MOS in the bitcell, found [expr {[llength $found] / 4}]"
    }
    return $found
}

proc cycle_times {cycle} {
    global period
    set start [expr {1 + $period * $cycle}]
    list $start [expr {$start + 0.2}] [expr {$start + 9.7}] [expr {$start + 9.9}] [expr {$start + 10.5}]
}

# one-cell deck of benches/margins.tcl without its mismatch copy and butterfly rig
# Each transient writes 0 at VDD, 1 at lvl1, 1 at VDD and 0 at lvl0, so both directions start
# from a known state.
proc cell_deck {vdd temp} {
    global period
    set includes [join [lmap file [osamar::netlists {bitcell wdrv wwldrv}] {string cat ".include \"$file\""}] \n]
    set deck "* pulse write levels of one cell\n[osamar::header]\n$includes\n"
    append deck ".param vsup=$vdd\n.temp $temp\n.options rshunt=1e12 reltol=1e-4\n"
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
    append deck "vwwe wwe_s 0 dc {vsup} [osamar::pwl 0 $enable]\n"
    append deck "vwen wen_s 0 dc {vsup} [osamar::pwl 0 $enable]\n"
    append deck "vpchb pchb_s 0 dc {vsup} [osamar::pwl 0 $precharge]\n"
    append deck "vd d_s 0 dc {vsup} [osamar::pwl 0 [list [lindex [cycle_times 0] 4] {{vsup}} [lindex [cycle_times 2] 4] 0]]\n"
    foreach name {full one zero} {
        set changes [dict get $select $name]
        append deck "v$name $name 0 dc [expr {$name eq "one"}] [osamar::pwl [lindex $changes 1] [lrange $changes 2 end]]\n"
    }
    append deck "vlevel1 lvl1 0 dc {vsup}\nvlevel0 lvl0 0 dc {vsup}\n"
    append deck "bwwl vwwl 0 v=v(full)*v(vdd)+v(one)*v(lvl1)+v(zero)*v(lvl0)\n"
    append deck "vsel sel_s 0 {vsup}\nrpl sel_s pl 500\nrph sel_s ph 500\nrwwe wwe_s wwe 500\n"
    append deck "rp pchb_s pchb 500\nre wen_s wen 500\nrd d_s d 500\n"
    append deck "xr0 wwe pl ph vwwl wwl vdd 0 wwldrv\nxwl wwl 0 cparasitic c=6.4f\n"
    append deck "xc0 wwl 0 wbl wblb vdd q qb vdd 0 bitcell\nxw0 pchb wen d wbl wblb vdd 0 wdrv\n"
    append deck "xl wbl 0 cparasitic c=11f\nxlb wblb 0 cparasitic c=11f\n"
    set ic [list "v(q)=0" "v(qb)={vsup}"]
    for {set load 1} {$load < 16} {incr load} {
        append deck "xk$load wwl 0 vdd vdd vdd k$load kb$load vdd 0 bitcell\n"
        lappend ic "v(k$load)=[expr {$load % 2 ? 0 : $vdd}]" "v(kb$load)=[expr {$load % 2 ? $vdd : 0}]"
    }
    append deck ".ic [join $ic "\n+ "]\n.save v(q)\n.end\n"
    return $deck
}

proc pulse_writes {sessionName level_1 level_0 supply} {
    upvar 1 $sessionName session
    set second [lindex [cycle_times 2] 0]
    set stop [lindex [cycle_times 4] 0]
    osamar::command session "alter vlevel1 dc=$level_1\nalter vlevel0 dc=$level_0\ntran 0.1n ${stop}n 0 1n"
    set values [osamar::values [join [osamar::command session "meas tran q1 find v(q) at=[expr {$second - 0.05}]n\nmeas tran q0 find v(q) at=[expr {$stop - 0.05}]n"] \n]]
    list [expr {[osamar::need $values q1] > 0.8 * $supply}] [expr {[osamar::need $values q0] < 0.2 * $supply}]
}

# lowest writing WWL of both directions, bisected together from one bracket; the midpoint of
# the last bracket is returned, and a bracket that never closed on a trip fails
proc pulse_trips {sessionName low high steps supply} {
    upvar 1 $sessionName session
    set brackets [dict create 1 [list $low $high] 0 [list $low $high]]
    for {set step 0} {$step < $steps} {incr step} {
        set trials [dict map {bit bracket} $brackets {osamar::midpoint $bracket}]
        set results [pulse_writes session [dict get $trials 1] [dict get $trials 0] $supply]
        foreach bit {1 0} passed $results {
            dict set brackets $bit [osamar::bisect [dict get $brackets $bit] [dict get $trials $bit] $passed]
        }
    }
    foreach bit {1 0} {
        lassign [dict get $brackets $bit] bottom top
        if {$bottom == $low || $top == $high} {
            error "write $bit trip is outside [format %.1f [expr {$low * 1e3}]] to [format %.1f [expr {$high * 1e3}]] mV"
        }
    }
    dict map {bit bracket} $brackets {osamar::midpoint $bracket}
}

proc parameter_name {device type parameter} {
    return "@n.xc0.$device.nsg13_lv_$type\[$parameter\]"
}

# alter every given {device parameter value} and read each back
proc set_parameters {sessionName moves} {
    upvar 1 $sessionName session
    global devices
    set text ""
    foreach {device parameter value} $moves {
        append text "alter [parameter_name $device [dict get $devices $device type] $parameter]=$value\n"
    }
    osamar::command session $text
    foreach {device parameter value} $moves {
        set name [parameter_name $device [dict get $devices $device type] $parameter]
        set read [osamar::printed_value [join [osamar::command session "print $name"] \n] $parameter]
        if {abs($read - $value) > 1e-9 * max(abs($value), 1e-12)} {
            error "$name reads $read after alter to $value"
        }
    }
}

proc mv {value} {
    format %.2f [expr {$value * 1e3}]
}

set devices [dict create]
foreach {device type width length} [cell_devices] {
    dict set devices $device [dict create type $type drawn [dict create delvto 0 factuo 1 w $width l $length] \
                                  width $width length $length]
}
set parameters {delvto factuo w l}
set corners [expr {[llength $argv] ? $argv : {sf}}]
set output {}

foreach corner $corners {
    set ::env(CORNER) $corner
    set condition [osamar::condition]
    set vdd [dict get $condition vdd]
    set temp [dict get $condition temp]
    set dir [osamar::workdir weak_cell_pulse]
    set path [file join $dir cell.sp]
    set file [open $path w]
    puts $file [cell_deck $vdd $temp]
    close $file
    set first_line [llength $output]
    set session [osamar::session $path]
    set started [clock milliseconds]
    set transients 0

    # nominal, found again on the window's own grid, so that a parameter without effect has a slope of zero
    set found [pulse_trips session [expr {0.5 * $vdd}] $vdd $nominal_steps $vdd]
    set low [expr {min([dict get $found 1], [dict get $found 0]) - $window}]
    set high [expr {max([dict get $found 1], [dict get $found 0]) + $window}]
    set base [pulse_trips session $low $high $window_steps $vdd]
    incr transients [expr {$nominal_steps + $window_steps}]
    lappend output "$corner: $vdd V, $temp C, nominal write 1 [mv [dict get $base 1]] mV, write 0 [mv [dict get $base 0]] mV"

    # each drawn parameter moved by step_sigmas of the kit's sigma in turn
    set slopes [dict create 1 {} 0 {}]
    set sigmas [dict create]
    set rows {}
    dict for {device properties} $devices {
        set type [dict get $properties type]
        foreach parameter $parameters {
            set sigma [osamar::kit_sigma $type $parameter [dict get $properties width] [dict get $properties length]]
            set drawn [dict get $properties drawn $parameter]
            dict set sigmas $device.$parameter $sigma
            set_parameters session [list $device $parameter [expr {$drawn + $step_sigmas * $sigma}]]
            set trips [pulse_trips session $low $high $window_steps $vdd]
            incr transients $window_steps
            set_parameters session [list $device $parameter $drawn]
            foreach bit {1 0} {
                dict set slopes $bit $device.$parameter [osamar::trip_slope [dict get $base $bit] [dict get $trips $bit] $step_sigmas]
            }
            lappend rows [format "  %-10s sigma %-10.4g write 1 %+7.2f mV/sigma, write 0 %+7.2f mV/sigma" $device.$parameter $sigma \
                              [expr {[dict get $slopes 1 $device.$parameter] * 1e3}] [expr {[dict get $slopes 0 $device.$parameter] * 1e3}]]
        }
    }
    lappend output {*}$rows

    # sigma of each direction and its level at worst_sigmas
    set spread [dict create]
    set predicted [dict create]
    foreach bit {1 0} {
        dict set spread $bit [osamar::trip_sigma [dict get $slopes $bit]]
        dict set predicted $bit [expr {[dict get $base $bit] + $worst_sigmas * [dict get $spread $bit]}]
        lappend output "  write $bit: sigma [mv [dict get $spread $bit]] mV, at $worst_sigmas sigma [mv [dict get $predicted $bit]] mV"
    }
    set binding [osamar::binding_direction [dict get $predicted 1] [dict get $predicted 0]]
    lappend output "  binding direction: write $binding"

    # most probable point of the binding direction, in the kit's units
    set point [osamar::design_point [dict get $slopes $binding] $worst_sigmas]
    set moves {}
    set shifts {}
    dict for {name sigmas_moved} $point {
        lassign [split $name .] device parameter
        set drawn [dict get $devices $device drawn $parameter]
        set value [expr {$drawn + $sigmas_moved * [dict get $sigmas $name]}]
        lappend moves $device $parameter $value
        if {abs($sigmas_moved) >= 0.05} {
            lappend shifts [format "  %-10s %+6.2f sigma, %s" $name $sigmas_moved \
                                [expr {$parameter in {w l} ? [format "%+.2f nm" [expr {($value - $drawn) * 1e9}]] \
                                           : $parameter eq "delvto" ? [format "%+.1f mV" [expr {$value * 1e3}]] \
                                           : [format "%.4f" $value]}]]
        }
    }
    lappend output "  design point (moves of 0.05 sigma or more):" {*}$shifts

    # check both points by simulation
    set_parameters session $moves
    set new [pulse_trips session [expr {0.5 * $vdd}] $vdd $nominal_steps $vdd]
    incr transients $nominal_steps
    set_parameters session [concat {*}[lmap {name -} $point {
        lassign [split $name .] device parameter
        list $device $parameter [dict get $devices $device drawn $parameter]
    }]]
    set old_moves {}
    dict for {device values} $existing {
        dict for {parameter value} $values {
            lappend old_moves $device $parameter $value
        }
    }
    set_parameters session $old_moves
    set old [pulse_trips session [expr {0.5 * $vdd}] $vdd $nominal_steps $vdd]
    incr transients $nominal_steps
    foreach {label levels} [list "new point" $new "existing shifts" $old] {
        set level [osamar::worse_direction [dict get $levels 1] [dict get $levels 0]]
        set position [expr {([dict get $levels $binding] - [dict get $base $binding]) / [dict get $spread $binding]}]
        lappend output [format "  %s: write 1 %s mV, write 0 %s mV, write level %s mV (%.3f VDD), write %d at %.2f sigma" \
                            $label [mv [dict get $levels 1]] [mv [dict get $levels 0]] [mv $level] [expr {$level / $vdd}] \
                            $binding $position]
    }
    osamar::finish session
    lappend output "  $transients transients, [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s"
    puts [join [lrange $output $first_line end] \n]
}

set file [open [file join $root runs weak_cell result_pulse.txt] w]
puts $file "written by runs/weak_cell/pulse.tcl"
puts $file [join $output \n]
close $file
