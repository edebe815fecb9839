# each block's shortest bench at the crossings of the specification's ranges
# usage, from the project's root after make netlist: tclsh runs/crossings/run.tcl [crossing ...]
# BENCHES="loop wwl" runs only those benches

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root tcl kit.tcl]
osamar::spiceinit
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

# name {process vdd temp res cap}
set crossings {
    ff_hot_low    {ff 1.08  85 bcs bcs}
    ff_cold_high  {ff 1.32 -40 bcs bcs}
    ss_passive_bc {ss 1.08 -40 bcs bcs}
    ff_passive_wc {ff 1.32  85 wcs wcs}
}

# bench kind file post-or-arguments; a deck's .include lines are kept with their paths made
# absolute. func, the whole macro, runs only when BENCHES names it.
set benches {
    loop    deck    benches/loop.sp    {tclsh benches/loop_post.tcl}
    start   command benches/loaded.tcl benches/start.sp
    ctrl    deck    benches/ctrl.sp    {tclsh benches/ctrl_post.tcl}
    leak    deck    benches/leak.sp    {tclsh benches/leak_post.tcl}
    access  deck    benches/access.sp  {}
    wwl     command benches/loaded.tcl {benches/wwl.sp tclsh benches/wwl_post.tcl}
    margins command benches/margins.tcl {}
    func    command benches/func.tcl   fresh
}
set mismatch {wwl margins}

proc header {process res cap vdd temp end} {
    global models
    set text "* crossing run: $process, $vdd V, $temp C, res $res, cap $cap\n"
    append text ".lib $models/cornerMOSlv.lib mos_$process$end\n"
    append text ".lib $models/cornerRES.lib res_$res$end\n"
    append text ".lib $models/cornerCAP.lib cap_$cap$end\n"
    append text ".option seed=1 method=gear\n.temp $temp\n.param vdd=$vdd\n"
    return $text
}


set chosen [expr {[llength $argv] ? $argv : [dict keys $crossings]}]
set failures 0
foreach name $chosen {
    lassign [dict get $crossings $name] process vdd temp res cap
    foreach {bench kind path post} $benches {
        if {[info exists env(BENCHES)] ? $bench ni $env(BENCHES) : $bench eq "func"} {
            continue
        }
        if {![file exists $path]} {
            puts "$name $bench: no $path"
            incr failures
            continue
        }
        set dir [file join $root build crossings $name $bench]
        file delete -force $dir
        file mkdir $dir
        set end [expr {$bench in $mismatch ? "_mismatch" : ""}]
        set env(SIGNOFF_DIR) $dir
        if {$kind eq "deck"} {
            set text [read [set file [open $path]]]
            close $file
            set lines [split $text \n]
            set body {}
            foreach line [lrange $lines 1 end] {
                if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line - included]} {
                    set line ".include \"[file normalize [file join [file dirname $path] $included]]\""
                }
                lappend body $line
            }
            set deck [file join $dir run.sp]
            set file [open $deck w]
            puts $file "[lindex $lines 0]\n[header $process $res $cap $vdd $temp $end][join $body \n]"
            close $file
            set status [catch {exec sh -c "cd [list $dir] && ngspice -b run.sp" > [file join $dir run.log] 2>@1}]
            set log [read [set file [open [file join $dir run.log]]]]
            close $file
            if {$post ne "" && !$status} {
                set status [catch {exec {*}$post >> [file join $dir run.log] 2>@1}]
                set log [read [set file [open [file join $dir run.log]]]]
                close $file
            }
        } else {
            set file [open [file join $dir header.spice] w]
            puts $file [header $process $res $cap $vdd $temp $end]
            close $file
            array set env [list SIGNOFF_HEADER [file join $dir header.spice] SIGNOFF_CORNER $name \
                               SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED 1]
            set status [catch {exec tclsh $path {*}$post > [file join $dir run.log] 2>@1}]
            set log [read [set file [open [file join $dir run.log]]]]
            close $file
            foreach variable {SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
                unset env($variable)
            }
        }
        set bad [regexp -all -inline -line -nocase {^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|failed!).*$} $log]
        if {$status || [llength $bad]} {
            puts "$name $bench: FAILED [lindex $bad 0]"
            incr failures
            continue
        }
        set figures [regexp -all -inline -line {^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$} $log]
        puts "$name $bench: [join [lmap line $figures {string map {" " ""} $line}] {, }]"
    }
}
exit [expr {$failures > 0}]
