# make mc's table: every die of the margins runs under the folders of its draws, then each
# corner's statistics
# usage: tclsh runs/mc/report.tcl RUN_FOLDER [RUN_FOLDER ...] RESULT_FILE

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl kit.tcl]
source [file join $root tcl population.tcl]
if {[llength $argv] < 2} {
    error "usage: report.tcl RUN_FOLDER \[RUN_FOLDER ...\] RESULT_FILE"
}
set folders [lrange $argv 0 end-1]
set result [lindex $argv end]
set logs {}
foreach folder $folders {
    set found [glob -nocomplain -directory [file join $folder spec margins] */command.log]
    if {$found eq {}} {
        error "no margins runs under $folder"
    }
    lappend logs {*}$found
}

# dies by corner, in seed order; a die that stopped in one folder may be run again in a later one
set dies [dict create]
set rerun {}
foreach log $logs {
    set name [file tail [file dirname $log]]
    if {![regexp {^(\w+)_sample_(\d+)$} $name - corner seed]} {
        error "unexpected run folder $name"
    }
    if {[dict exists $dies $corner $seed]} {
        set earlier [dict get $dies $corner $seed]
        if {![catch {osamar::die_figures [osamar::read_text $earlier]}]} {
            error "$corner seed $seed is in two draws"
        }
        lappend rerun "$corner seed $seed: stopped in [file dirname $earlier], run again in [file dirname $log]"
    }
    dict set dies $corner $seed $log
}

set out [open $result w]
puts $out "# margins dies of make mc, read from [join $folders {, }] by runs/mc/report.tcl"
puts $out [format "%-6s %5s %7s %6s %6s %9s %13s %17s" corner seed c0_cold c0_hot fused rejected wm_fresh_mv hs_snm_aged_mv]
set stopped {}
set summary [dict create]
foreach corner [lsort [dict keys $dies]] {
    foreach seed [lsort -integer [dict keys [dict get $dies $corner]]] {
        set text [read [set file [open [dict get $dies $corner $seed]]]]
        close $file
        if {[catch {osamar::die_figures $text} figures]} {
            lappend stopped "$corner seed $seed: $figures"
            puts $out [format "%-6s %5s  stopped: %s" $corner $seed $figures]
            continue
        }
        dict with figures {
            puts $out [format "%-6s %5s %7s %6s %6s %9s %13s %17s" $corner $seed $c0_cold $c0_hot $fused_code $rejected $wm_fresh_mv $hs_snm_aged_mv]
            foreach name {c0_cold c0_hot fused_code rejected wm_fresh_mv hs_snm_aged_mv} {
                set list [expr {[dict exists $summary $corner $name] ? [dict get $summary $corner $name] : {}}]
                dict set summary $corner $name [linsert $list end [set $name]]
            }
        }
    }
}

puts $out ""
foreach corner [lsort [dict keys $summary]] {
    set values [dict get $summary $corner]
    set c0 [lmap cold [dict get $values c0_cold] hot [dict get $values c0_hot] {expr {max($cold, $hot)}}]
    puts $out "$corner: [llength $c0] dies"
    foreach name {wm_fresh_mv hs_snm_aged_mv} {
        set figures [osamar::spread [dict get $values $name]]
        puts $out [format "  %-15s mean %.1f  sigma %.1f  mean - 3 sigma %.1f" $name \
                       [dict get $figures mean] [dict get $figures sigma] [dict get $figures low]]
    }
    puts $out [format "  c0 = 0 (both temperatures) %.0f %%, c0 >= 6 %.0f %%, rejected %.0f %%" \
                   [expr {100 * [osamar::share $c0 {@ == 0}]}] [expr {100 * [osamar::share $c0 {@ >= 6}]}] \
                   [expr {100 * [osamar::share [dict get $values rejected] {@ == 1}]}]]
    set counts {}
    foreach code {0 1 2 3 4 5 6 7 -1} {
        set count [llength [lsearch -all -exact [dict get $values fused_code] $code]]
        if {$count} {
            lappend counts "[expr {$code < 0 ? "none" : $code}]: $count"
        }
    }
    puts $out "  fused codes [join $counts {, }]"
}
if {$rerun ne {}} {
    puts $out "\n[llength $rerun] runs stopped and were run again:"
    foreach line $rerun {
        puts $out "  $line"
    }
}
if {$stopped ne {}} {
    puts $out "\n[llength $stopped] runs stopped without figures:"
    foreach line $stopped {
        puts $out "  $line"
    }
}
close $out
puts [read [set file [open $result]]]
close $file
if {$stopped ne {}} {
    exit 1
}
