# the access and ctrl benches on a copy of the extracted column with its capacitors scaled
# usage, from the project's root:
#   tclsh runs/capscale/run.tcl RUN                               the four runs of result.txt
#   tclsh runs/capscale/run.tcl RUN BENCH CONDITION FACTOR ...    chosen runs, printed only
# RUN is a folder that signoff sim left (--out) after a bench of the whole macro.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tcl kit.tcl]
source [file join $root tcl capscale.tcl]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# the corners of sign-off and the crossing of runs/crossings with the fastest logic
set conditions [dict merge $osamar::corners {
    ff_cold_high {process ff vdd 1.32 temp -40 res bcs cap bcs}
}]

set benches {
    access {post {} figures {t_access_ns t_clk_q_ns}}
    ctrl   {post {tclsh benches/ctrl_post.tcl} figures {wwl_to_pch_ps rwl_to_pch_ps pch_to_wwl_ps
        pch_to_rwl_ps wwl_to_latch_ps qle_to_rbldn_ps rwl_to_latch_standby_ps qle_to_trip_ps gap_min_ps}}
}
set cells {bitcol rowdec wwlgen wdrv sense ctrl}
set plan {access ss 1.1 access ss 1.0 ctrl ff_cold_high 0.9 ctrl ff_cold_high 1.0}

# the cells netlist of the run, which must hold the extracted column
proc cells_netlist {run} {
    global cells
    foreach path [lsort [glob -nocomplain [file join $run spec * * cells.spice]]] {
        set text [osamar::read_text $path]
        if {![regexp -line {^\* bitcol, extracted} $text]} {
            continue
        }
        set defined [dict keys [osamar::spice_subckts $text]]
        if {[llength [lmap cell $cells {if {$cell in $defined} continue; set cell}]] == 0} {
            return $path
        }
    }
    error "no cells netlist with the extracted column and $cells under $run/spec"
}

proc header {name condition factor} {
    global models
    dict with condition {
        set text "* $name, $vdd V, $temp C, res $res, cap $cap, column capacitors times $factor\n"
        append text ".lib $models/cornerMOSlv.lib mos_$process\n"
        append text ".lib $models/cornerRES.lib res_$res\n"
        append text ".lib $models/cornerCAP.lib cap_$cap\n"
        append text ".option seed=1 method=gear\n.temp $temp\n.param vdd=$vdd\n"
    }
    return $text
}

# The bench's own deck, with its netlist includes replaced by the scaled copy and the other
# includes made absolute.
proc deck {bench header netlist} {
    set path [file join benches $bench.sp]
    set lines [split [osamar::read_text $path] \n]
    set body {}
    set placed 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line - included]} {
            if {[string match */build/netlist/* $included]} {
                if {$placed} {
                    continue
                }
                set line ".include \"$netlist\""
                set placed 1
            } else {
                set line ".include \"[file normalize [file join [file dirname $path] $included]]\""
            }
        }
        lappend body $line
    }
    if {!$placed} {
        error "$path includes no netlist of build/netlist"
    }
    return "[lindex $lines 0]\n$header[join $body \n]"
}

proc run_one {source bench name factor} {
    global root benches conditions
    if {![dict exists $benches $bench]} {
        error "unknown bench $bench: [dict keys $benches]"
    }
    if {![dict exists $conditions $name]} {
        error "unknown condition $name: [dict keys $conditions]"
    }
    set scaled [osamar::scale_capacitors [osamar::read_text $source] $factor]
    set dir [file join $root build capscale $bench-$name-$factor]
    file delete -force $dir
    file mkdir $dir

    set netlist [osamar::write_text [file join $dir cells.spice] $scaled]
    set header [header $name [dict get $conditions $name] $factor]
    set deck [osamar::write_text [file join $dir run.sp] [deck $bench $header $netlist]]

    set start [clock seconds]
    set log [osamar::ngspice $deck]
    set post [dict get $benches $bench post]
    if {$post ne ""} {
        set ::env(SIGNOFF_DIR) $dir
        set status [catch {exec {*}$post 2>@1} output]
        unset ::env(SIGNOFF_DIR)
        if {$status} {
            error "$bench post script failed: $output"
        }
        append log \n$output
    }
    set values [osamar::values $log]
    set figures [dict create]
    foreach figure [dict get $benches $bench figures] {
        dict set figures $figure [osamar::need $values $figure]
    }
    lassign [osamar::capacitance $scaled] count femtofarads
    dict create figures $figures count $count femtofarads $femtofarads \
        minutes [expr {([clock seconds] - $start) / 60.0}]
}

if {[llength $argv] < 1 || [llength $argv] % 3 != 1} {
    puts stderr "usage: tclsh runs/capscale/run.tcl RUN ?BENCH CONDITION FACTOR ...?"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set chosen [lrange $argv 1 end]
set record [expr {![llength $chosen]}]
if {$record} {
    set chosen $plan
}
set source [cells_netlist $run]
puts "cells netlist: $source"

# read before the runs, since they take minutes
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain] ne ""} {
    append commit " with changes in the working tree"
}
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set rows {}
foreach {bench name factor} $chosen {
    set result [run_one $source $bench $name $factor]
    set figures [dict get $result figures]
    puts [format "%s %s x%s: %d capacitors, %.3f fF; %s (%.1f min)" $bench $name $factor \
              [dict get $result count] [dict get $result femtofarads] \
              [join [lmap {figure value} $figures {string cat $figure = $value}] {, }] [dict get $result minutes]]
    dict for {figure value} $figures {
        lappend rows [format "%-7s %-13s %-6s %-9.3f %-24s %s" $bench $name $factor \
                          [dict get $result femtofarads] $figure $value]
    }
}

if {$record} {
    set version [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]
    set text "# tclsh runs/capscale/run.tcl $run\n"
    append text "# $date, commit $commit, $version\n"
    append text "# extracted column from $source\n"
    append text "bench   condition     factor column_ff figure                   value\n"
    append text [join $rows \n]
    osamar::write_text [file join $root runs capscale result.txt] $text
}
