# flow: the sequencer through the kit's stock OpenROAD flow, then timed alone at each Liberty corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl flow.tcl]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    error "FLOW_HOME does not name the OpenROAD flow"
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# abc can hang under a long TMPDIR
set env(TMPDIR) /tmp
set started [clock seconds]

# place and route, then the kit's DRC deck on the final layout
set status [catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        OSAMAR_ROOT=$root NUM_CORES=2 finish drc > [file join $work flow.log] 2>@1
} message]
if {$status} {
    error "the flow failed, see [file join $work flow.log]: $message"
}
set design ihp-sg13g2/osamar_tm/base
set results [file join $work results $design]
set reports [file join $work reports $design]
set logs [file join $work logs $design]

# each corner alone, routed parasitics, 5 % derate
set libraries [file join $env(FLOW_HOME) platforms ihp-sg13g2 lib]
foreach corner {slow fast} library {sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(TIME_LIB) [file join $libraries $library]
    set env(TIME_ODB) [file join $results 6_final.odb]
    set env(TIME_SDC) [file join $root flow constraint.sdc]
    set env(TIME_SPEF) [file join $results 6_final.spef]
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -exit [file join $root flow time.tcl] > $log 2>@1} message]} {
        error "timing at $corner failed, see $log: $message"
    }
    set slack($corner) [osamar::sta_log $log]
}

# violations
set route [osamar::route_log [file join $logs 5_2_route.log]]
set reported [osamar::route_report [file join $reports 5_route_drc.rpt]]
if {$reported != [dict get $route route]} {
    error "the router's report holds $reported violations and its log [dict get $route route]"
}
set drc [osamar::drc_database [file join $reports 6_drc.lyrdb]]
set block_drc [osamar::count_items [dict get $drc block]]
set violations [expr {[dict get $route route] + [dict get $route antenna_nets] + $block_drc}]

puts "routing [dict get $route route], antenna nets [dict get $route antenna_nets],\
      antenna pins [dict get $route antenna_pins], DRC deck $block_drc"
puts "chip-level density rules left to the chip's fill:\
      [join [lmap {name count} [dict get $drc chip] {string cat $name " " $count}] {, }]"
foreach corner {slow fast} {
    puts "$corner: setup [dict get $slack($corner) max] ns, hold [dict get $slack($corner) min] ns"
}
puts "flow and timing took [expr {[clock seconds] - $started}] s"

puts "violations = $violations"
puts "slack_slow_ns = [dict get $slack(slow) worst]"
puts "slack_fast_ns = [dict get $slack(fast) worst]"
