# write-trip sensitivity of the cell to each device's mismatch, and the write-weak cell's shifts
# usage, from the project's root: tclsh runs/weak_cell/run.tcl [corner ...]

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl kit.tcl]

# the kit's mismatch: sigma of delvto and factuo is its constant over sqrt(W L in um2)
set sigma [dict create \
    nmos [dict create delvto [expr {0.0039 / sqrt(0.20 * 0.13)}] factuo [expr {0.005 / sqrt(0.20 * 0.13)}]] \
    pmos [dict create delvto [expr {0.0022 / sqrt(0.40 * 0.60)}] factuo [expr {0.0033 / sqrt(0.40 * 0.60)}]]]
set devices {xm1 pmos xm2 nmos xm3 pmos xm4 nmos xm5 nmos xm6 nmos}
set steps {delvto 0.03 factuo 0.1}

# the worst of a die's 512 write trips (256 cells, two directions) lies about 3 sigma out
set worst_sigmas 3.0

proc trip_deck {vdd temp} {
    global devices steps
    set includes [join [lmap file [osamar::netlists {bitcell wdrv}] {string cat ".include \"$file\""}] \n]
    set deck "* write trip of one cell, Q from 0 to 1\n[osamar::header]\n$includes\n.temp $temp\n"
    append deck "vsup vdd 0 $vdd\nvww ww 0 0\nvpchb pchb 0 $vdd\nvwen wen 0 $vdd\nvd d 0 $vdd\n"
    append deck "xc ww 0 wbl wblb vdd q qb vdd 0 bitcell\nxwd pchb wen d wbld wblb vdd 0 wdrv\n"

    # WBL stands for the precharged line, which a DC sweep would otherwise let sink to 0
    append deck "vwbl wbl 0 $vdd\nrwbld wbld wbl 1e12\n"
    append deck ".nodeset v(q)=0 v(qb)=$vdd\n.control\n"
    set sweep "dc vww 0.5 $vdd 0.0005\nmeas dc %s when v(q)=[expr {$vdd / 2}] rise=1\n"
    append deck [format $sweep base]
    foreach {device type} $devices {
        foreach {param step} $steps {
            set instance "@n.xc.$device.nsg13_lv_$type\[$param\]"
            set nominal [expr {$param eq "delvto" ? 0 : 1}]
            append deck "alter $instance=[expr {$nominal + $step}]\n[format $sweep t_${device}_$param]"
            append deck "alter $instance=$nominal\n"
        }
    }
    return "$deck.endc\n.end\n"
}

set corners [expr {[llength $argv] ? $argv : {tt ss ff sf fs}}]
foreach corner $corners {
    set ::env(CORNER) $corner
    set condition [osamar::condition]
    set dir [osamar::workdir weak_cell]
    set path [file join $dir trip.sp]
    set file [open $path w]
    puts $file [trip_deck [dict get $condition vdd] [dict get $condition temp]]
    close $file
    set values [osamar::values [osamar::ngspice $path]]
    set base [osamar::need $values base]

    # volts of trip per sigma of each parameter
    set slopes [dict create]
    set total 0.0
    foreach {device type} $devices {
        foreach {param step} $steps {
            set slope [expr {([osamar::need $values t_${device}_$param] - $base) / $step \
                                 * [dict get $sigma $type $param]}]
            dict set slopes $device $param $slope
            set total [expr {$total + $slope * $slope}]
        }
    }
    set spread [expr {sqrt($total)}]

    # most probable point at worst_sigmas: each parameter moves in proportion to its slope
    set shifts {}
    foreach {device type} $devices {
        foreach {param step} $steps {
            set shift [expr {$worst_sigmas * [dict get $sigma $type $param] \
                                 * [dict get $slopes $device $param] / $spread}]
            lappend shifts [format "%s.%s %+.4f" $device $param $shift]
        }
    }
    puts [format "%s: trip %.1f mV, sigma %.1f mV, worst cell %.1f mV (%.3f VDD)" $corner \
              [expr {$base * 1e3}] [expr {$spread * 1e3}] [expr {($base + $worst_sigmas * $spread) * 1e3}] \
              [expr {($base + $worst_sigmas * $spread) / [dict get $condition vdd]}]]
    puts "  [join $shifts "\n  "]"
}
