# usage, from the project's root after make netlist:
#   tclsh runs/curves/run.tcl die CORNER SEED       one margins die, its butterflies in build/curves
#   tclsh runs/curves/run.tcl sweep CORNER          nominal cell 0, HS-SNM and write margin against WWL
#   tclsh runs/curves/run.tcl wwl CORNER...         settled VWWL at each code, nominal
#   tclsh runs/curves/run.tcl access                the access bench at ss with its waves
#   tclsh runs/curves/run.tcl loop CORNER           the loop bench's Bode plots

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach name {kit sequence snm margins wwlerr phase} {
    source [file join $root tcl $name.tcl]
}
set build [file join $root build curves]
set results [file join $root runs curves]
set config [file join $root signoff osamar.toml]

proc commit {} {
    global root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append hash " with changes in the working tree"
    }
    return $hash
}

# the models and seed that signoff gives a run of the margins bench, so that a die of make mc
# comes back with the same draws
proc signoff_header {corner seed} {
    dict with corner {}
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set text ""
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_$res$end \
                                CAP cap_$cap$end HBT hbt_$res$end DIO dio_$diode] {
        append text ".lib $models/corner$file.lib $section\n"
    }
    append text ".include $models/sg13g2_bondpad.lib\n"
    append text ".option seed=[expr {$seed eq "" ? 1 : $seed}] method=gear\n"
    append text ".temp $temp\n.param vdd=$vdd\n"
    return $text
}

# benches/margins.tcl run as signoff runs it, in build/curves/NAME
proc margins_bench {name corner_name seed} {
    global root build
    set corner [dict get $osamar::corners $corner_name]
    set dir [file join $build $name]
    file mkdir $dir
    osamar::write_text [file join $dir header.sp] [signoff_header $corner $seed]
    dict with corner {}
    array set ::env [list SIGNOFF_HEADER [file join $dir header.sp] SIGNOFF_DIR $dir SIGNOFF_CORNER $corner_name \
                         SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_SEED $seed]
    osamar::spiceinit
    set log [file join $dir margins.log]
    set start [clock seconds]
    if {[catch {exec tclsh [file join $root benches margins.tcl] > $log 2>@1} message]} {
        error "margins bench at $corner_name failed: $message (see $log)"
    }
    puts "margins bench at $corner_name took [expr {[clock seconds] - $start}] s"
    return [osamar::values [osamar::read_text $log]]
}

proc die {corner seed} {
    global build
    set values [margins_bench die_${corner}_$seed $corner $seed]
    foreach name {fused_code hs_snm_q1_mv hs_snm_q0_mv hs_snm_aged_mv wm_fresh_mv} {
        puts "$name = [osamar::need $values $name]"
    }
}

# HS-SNM of the nominal cell 0 against its WWL level, in the one-cell deck that the margins
# bench wrote, with the same rig, aging and sweeps as the bench
proc sweep {corner_name} {
    global build results
    set values [margins_bench nominal_$corner_name $corner_name ""]
    set dir [file join $build nominal_$corner_name margins]
    set vdd [dict get $osamar::corners $corner_name vdd]
    set lowest [osamar::worse_direction [expr {[osamar::need $values wwl_min_write1_mv] * 1e-3}] \
                    [expr {[osamar::need $values wwl_min_write0_mv] * 1e-3}]]

    set session [osamar::session [file join $dir cell0.sp]]
    osamar::command session "alter vwen dc=0\nalter rh 10\nalter rhb 10"
    set step [format %.4g [expr {$vdd / 120}]]
    set levels [lmap index [osamar::indices 41] {expr {(0.60 + 0.01 * $index) * $vdd}}]
    set margins [dict create]
    foreach stored {1 0} aged {{xm1 xm4} {xm3 xm2}} {
        set text ""
        foreach {device type} {xm1 pmos xm2 nmos xm3 pmos xm4 nmos} {
            set name "@n.xc0.$device.nsg13_lv_$type\[delvto\]"
            set drawn [osamar::printed_value [join [osamar::command session "print $name"] \n] delvto]
            append text "alter $name=[expr {$drawn + ($device in $aged ? 0.03 : 0)}]\n"
        }
        osamar::command session $text
        foreach level $levels {
            set forced [file join $dir sweep_${stored}_q.txt]
            set read [file join $dir sweep_${stored}_qb.txt]
            osamar::command session "alter vlevel1 dc=$level"
            osamar::command session "alter rfq 1e-3\ndc vfq 0 $vdd $step\nwrdata $forced v(qb)\nalter rfq 1e12"
            osamar::command session "alter rfqb 1e-3\ndc vfqb 0 $vdd $step\nwrdata $read v(q)\nalter rfqb 1e12"
            set sides [osamar::largest_square [osamar::read_curve $forced] [osamar::read_curve $read]]
            dict lappend margins $stored [osamar::lobe_margin $stored $sides]
        }
    }
    osamar::finish session

    set text "# nominal cell 0 of the margins bench at $corner_name ([dict get $osamar::corners $corner_name vdd] V,\
        [dict get $osamar::corners $corner_name temp] C), schematic, written by runs/curves/run.tcl sweep $corner_name at [commit]\n"
    append text "# lowest writing WWL (9.5 ns pulse) [format %.1f [expr {$lowest * 1e3}]] mV; the bench's own figures at its\
        fused code [osamar::need $values fused_code]: hs_snm_aged_mv [osamar::need $values hs_snm_aged_mv],\
        wm_fresh_mv [osamar::need $values wm_fresh_mv]\n"
    append text [format "%-9s %-8s %-12s %-12s %-14s %s\n" wwl_vdd wwl_mv hs_snm_q1_mv hs_snm_q0_mv hs_snm_aged_mv wm_fresh_mv]
    foreach level $levels one [dict get $margins 1] zero [dict get $margins 0] {
        append text [format "%-9.2f %-8.1f %-12.2f %-12.2f %-14.2f %.2f\n" [expr {$level / $vdd}] [expr {$level * 1e3}] \
                         [expr {$one * 1e3}] [expr {$zero * 1e3}] [expr {min($one, $zero) * 1e3}] [expr {($level - $lowest) * 1e3}]]
    }
    osamar::write_text [file join $results snm_wwl_$corner_name.txt] $text
    puts -nonewline $text
}

# the run folders of one bench under a signoff sim output folder, by corner
proc run_folders {out bench} {
    set folders [dict create]
    foreach dir [glob -nocomplain -type d -directory [file join $out spec $bench] *] {
        dict set folders [lindex [split [file tail $dir] _] 0] $dir
    }
    if {[dict size $folders] == 0} {
        error "no runs of $bench under $out"
    }
    set ordered [dict create]
    foreach corner [dict keys $osamar::corners] {
        if {[dict exists $folders $corner]} {
            dict set ordered $corner [dict get $folders $corner]
        }
    }
    return $ordered
}

proc signoff_sim {bench corners out} {
    global config
    file delete -force $out
    set start [clock seconds]
    if {[catch {exec signoff sim $config $bench --corner [join $corners ,] --samples 0 -j 1 --out $out 2>@1} text]} {
        error "signoff sim $bench failed: [string range $text end-600 end]"
    }
    puts "signoff sim $bench at [join $corners {, }] took [expr {[clock seconds] - $start}] s"
    return $text
}

# linear interpolation of a sampled wave at one time
proc value_at {times values time} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous eq {}} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$t == $t0 ? $v : $v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    error "time $time lies after the wave"
}

# VWWL at the start of each code's measured window on the first pass up from code 0, after
# t_code has passed and before the row writes of the window
proc wwl {corners} {
    global build results
    set out [file join $build wwl]
    signoff_sim wwl $corners $out
    set text "# settled VWWL of the wwl bench at the start of each code's window on the way up from code 0,\n"
    append text "# nominal (--samples 0), schematic, written by runs/curves/run.tcl wwl at [commit]\n"
    append text [format "%-6s %-5s %-4s %-10s %-10s %s\n" corner vdd code vwwl_mv ideal_mv error_mv]
    dict for {corner dir} [run_folders $out wwl] {
        set vdd [dict get $osamar::corners $corner vdd]
        set schedule [osamar::read_schedule [file join $dir wwl_steps.txt]]
        set columns [osamar::read_columns [file join $dir wwl_wave.txt]]
        set starts [list [lindex [dict get $schedule window] 0]]
        foreach step [lrange [dict get $schedule steps] 0 6] {
            lassign $step time from to start
            if {$to != [llength $starts]} {
                error "$corner: step [llength $starts] of the schedule goes from $from to $to"
            }
            lappend starts $start
        }
        foreach code [osamar::indices 8] start $starts {
            set level [value_at [dict get $columns time] [dict get $columns v(vwwl)] [expr {$start * 1e-9}]]
            set ideal [expr {(0.72 + 0.03 * $code) * $vdd}]
            append text [format "%-6s %-5.2f %-4d %-10.2f %-10.2f %.2f\n" $corner $vdd $code [expr {$level * 1e3}] \
                             [expr {$ideal * 1e3}] [expr {($level - $ideal) * 1e3}]]
        }
    }
    osamar::write_text [file join $results wwl_levels.txt] $text
    puts -nonewline $text
}

# the access bench at ss, then its own deck again with the waves of the slowest column written
proc access {} {
    global build results
    set out [file join $build access]
    signoff_sim access ss $out
    set dir [dict get [run_folders $out access] ss]
    set values [osamar::values [osamar::read_text [file join $dir run.log]]]
    set slowest 0
    foreach column [osamar::indices 16] {
        if {[osamar::need $values t_q$column] > [osamar::need $values t_q$slowest]} {
            set slowest $column
        }
    }
    set deck [osamar::read_text [file join $dir run.sp]]
    set waves "v(clk) v(xdut.rwl15) v(xdut.rbl$slowest) v(q$slowest)"
    set control ".save v(xdut.rbl$slowest)\n.control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append control "wrdata [file join $build access_wave.txt] $waves\n.endc\n.end"
    if {![regsub {\n\.end\s*$} $deck "\n$control" deck]} {
        error "no .end line in [file join $dir run.sp]"
    }
    osamar::write_text [file join $dir wave.sp] $deck
    set ::env(SPICE_USERINIT_DIR) [file join $out spice]
    set ::env(PDK) ihp-sg13g2
    set again [osamar::values [osamar::ngspice [file join $dir wave.sp]]]
    foreach name {t_access_ns t_clk_q_ns} {
        if {abs([osamar::need $again $name] - [osamar::need $values $name]) > 1e-3} {
            error "$name is [osamar::need $again $name] with the waves written, [osamar::need $values $name] in the bench"
        }
    }
    set text "# access bench at ss (1.08 V, -40 C), code 7, extracted column; written by runs/curves/run.tcl access at [commit]\n"
    append text "slowest_column = $slowest\n"
    foreach name {t_access_ns t_clk_q_ns t_clk t_rwl} {
        append text "$name = [osamar::need $values $name]\n"
    }
    append text "t_q = [osamar::need $values t_q$slowest]\n"
    osamar::write_text [file join $results access.txt] $text
    puts -nonewline $text
}

# the loop bench's four cases at each corner; the waves stay in build/curves/loop
proc loop {corners} {
    global build results
    set out [file join $build loop]
    signoff_sim loop $corners $out
    set text "# phase margin and unity-gain frequency of the loop bench, schematic, nominal; written by\n"
    append text "# runs/curves/run.tcl loop at [commit]\n"
    append text [format "%-6s %-9s %-8s %-8s %s\n" corner case pm_deg ugf_mhz dc_gain_db]
    dict for {corner dir} [run_folders $out loop] {
        set files {}
        foreach name {c0_idle c0_write c7_idle c7_write} {
            lappend files $name [file join $dir loop_$name.txt]
        }
        dict for {name result} [dict get [osamar::loop_cases $files] cases] {
            append text [format "%-6s %-9s %-8.2f %-8.3f %.1f\n" $corner $name [dict get $result pm] \
                             [expr {[dict get $result ugf] * 1e-6}] [dict get $result dc_gain_db]]
        }
    }
    osamar::write_text [file join $results loop.txt] $text
    puts -nonewline $text
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        die { die {*}[lrange $argv 1 end] }
        sweep { sweep [lindex $argv 1] }
        wwl { wwl [lrange $argv 1 end] }
        access { access }
        loop { loop [lrange $argv 1 end] }
        default { error "unknown command '$command'" }
    }
} message]} {
    puts stderr "run.tcl $command: $message"
    exit 1
}
