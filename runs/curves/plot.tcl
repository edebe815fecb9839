# usage, from the project's root after the runs of runs/curves/run.tcl:
#   tclsh runs/curves/plot.tcl [FIGURE...]
# writes gnuplot input and data under build/curves/plots and the figures to doc/

set root [file normalize [file join [file dirname [info script]] .. ..]]
foreach name {kit snm margins wwlerr phase population} {
    source [file join $root tcl $name.tcl]
}
set build [file join $root build curves]
set results [file join $root runs curves]
set plots [file join $build plots]
file mkdir $plots

set figures {snm_wwl butterfly vwwl_code read_wave loop_bode mc_margins}
set terminal "set terminal pngcairo size 800,500 font 'Sans,11' linewidth 1.5"

# rows of a result table under its line of column names, as dicts; # lines are comments
proc read_table {path} {
    set names {}
    set rows {}
    foreach line [split [osamar::read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$names eq {}} {
            set names $line
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "$path: '$line' does not fit the columns $names"
        }
        set row [dict create]
        foreach name $names value $line {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

proc number {value what} {
    if {![osamar::is_number $value]} {
        error "$what is not a number: '$value'"
    }
    return $value
}

proc gnuplot {name script} {
    global plots root terminal
    set output [file join $root doc $name.png]
    set path [file join $plots $name.gp]
    osamar::write_text $path "$terminal\nset output '$output'\n$script\nunset output\n"
    exec gnuplot $path 2>@1
    puts "wrote doc/$name.png"
}

# HS-SNM and write margin against the WWL level
proc snm_wwl {} {
    global results plots
    # the func bench's fused codes at these corners in the closing CI run of 7fc9eae
    set fused {fs 3 sf 5}
    set script ""
    set plot {}
    set labels ""
    foreach corner {sf fs} color {"#0060ad" "#dd181f"} {
        set rows [read_table [file join $results snm_wwl_$corner.txt]]
        set data ""
        foreach row $rows {
            append data "[number [dict get $row wwl_vdd] wwl_vdd] [number [dict get $row hs_snm_aged_mv] hs_snm]\
                [number [dict get $row wm_fresh_mv] wm]\n"
        }
        osamar::write_text [file join $plots snm_wwl_$corner.dat] $data
        set code [dict get $fused $corner]
        set level [format %.2f [expr {0.72 + 0.03 * $code}]]
        set at_code [lsearch -inline -index 1 -exact $rows $level]
        set at_vdd [lsearch -inline -index 1 -exact $rows 1.00]
        if {$at_code eq {} || $at_vdd eq {}} {
            error "snm_wwl_$corner.txt has no row at $level or 1.00 VDD"
        }
        lappend plot "'[file join $plots snm_wwl_$corner.dat]' using 1:2 with lines lc rgb '$color' lw 2\
            title '$corner HS-SNM, aged'" \
            "'' using 1:3 with lines lc rgb '$color' dt 2 lw 2 title '$corner write margin, fresh'"
        append script "set arrow from $level, graph 0 to $level, graph 1 nohead lc rgb '$color' dt 3\n"
        append script "set label '$corner code $code' at $level, graph 0.2 [expr {$corner eq "sf" ? "left offset 0.5,0" : "right offset -0.5,0"}]\
            tc rgb '$color'\n"
        foreach {row name type} [list $at_code hs_snm_aged_mv 7 $at_vdd hs_snm_aged_mv 7 $at_code wm_fresh_mv 6] {
            append script "set label '' at [dict get $row wwl_vdd], [dict get $row $name] point pt $type ps 1.2 lc rgb '$color'\n"
        }
        append script [format "set label '%s code %d: HS-SNM %.0f mV, write margin %.0f mV; at VDD: HS-SNM %.0f mV'\
            at graph 0.02, graph %.2f left tc rgb '%s' font ',10'\n" $corner $code [dict get $at_code hs_snm_aged_mv] \
            [dict get $at_code wm_fresh_mv] [dict get $at_vdd hs_snm_aged_mv] [expr {$corner eq "sf" ? 0.95 : 0.89}] $color]
    }
    append script "set object 1 rect from 0.72, graph 0 to 0.93, graph 1 fc rgb '#eeeeee' fs solid noborder behind\n"
    append script "set label 'code range 0 to 7' at 0.825, graph 0.05 center\n"
    append script "set arrow from graph 0, first 30 to graph 1, first 30 nohead lc rgb 'black' dt 4\n"
    append script "set label 'limit 30 mV' at 0.995, 42 right\n"
    append script "set title 'Nominal cell at 1.08 V: sf -40 C and fs 85 C (schematic, runs/curves/run.tcl sweep)'\n"
    append script "set xlabel 'WWL level (fraction of VDD, VDD = 1.08 V)'\nset ylabel 'margin (mV)'\n"
    append script "set xrange \[0.6:1.0\]\nset yrange \[-200:500\]\nset grid\nset key below maxrows 2 font ',10'\n"
    append script "plot [join $plot ", \\\n  "]\n"
    gnuplot snm_wwl $script
}

# the largest square of one lobe, from the bench's curves, as its side and two opposite corners
proc lobe_square {forced read stored} {
    set curve_a [osamar::transfer_curve [osamar::read_curve $forced] "forced Q"]
    set curve_b {}
    foreach point [osamar::transfer_curve [osamar::read_curve $read] "forced QB"] {
        lappend curve_b [list [lindex $point 1] [lindex $point 0]]
    }
    set curve_b [lreverse $curve_b]
    set best {}
    for {set i 0} {$i <= 2000} {incr i} {
        set c [expr {-1.1 + 2.2 * $i / 2000.0}]
        if {[catch {list [osamar::diagonal_cross $curve_a $c] [osamar::diagonal_cross $curve_b $c]} crossings]} {
            continue
        }
        lassign $crossings qa qb
        set side [expr {$stored ? $qb - $qa : $qa - $qb}]
        if {$best eq {} || $side > [lindex $best 0]} {
            set best [list $side $qa [expr {$qa + $c}] $qb [expr {$qb + $c}]]
        }
    }
    return $best
}

# the two butterflies of cell 0 of the worst die, each with the aging of its stored value
proc butterfly {} {
    global build plots
    set dir [file join $build die_fs_34 margins]
    set values [osamar::values [osamar::read_text [file join $build die_fs_34 margins.log]]]
    set script "set multiplot layout 1,2 title 'Worst die of make mc: fs 85 C 1.08 V, seed 34, fused code 3, cell 0 aged (schematic, mismatch)'\n"
    foreach stored {1 0} {
        set forced [file join $dir butterfly_fused_${stored}_q.txt]
        set read [file join $dir butterfly_fused_${stored}_qb.txt]
        set figure [expr {[osamar::need $values hs_snm_q${stored}_mv] * 1e-3}]
        set sides [osamar::largest_square [osamar::read_curve $forced] [osamar::read_curve $read]]
        lassign [lobe_square $forced $read $stored] side qa qa_b qb qb_b
        if {abs([osamar::lobe_margin $stored $sides] - $figure) > 0.5e-3 || abs($side - $figure) > 2e-3} {
            error "the square of stored $stored is [format %.1f [expr {$side * 1e3}]] mV, the bench printed\
                [format %.1f [expr {$figure * 1e3}]] mV"
        }
        append script "unset object\nunset label\nunset arrow\n"
        append script "set object 1 rect from [expr {min($qa, $qb)}],[expr {min($qa_b, $qb_b)}]\
            to [expr {max($qa, $qb)}],[expr {max($qa_b, $qb_b)}] fs empty border lc rgb 'black' lw 1.5\n"
        # the label goes in the empty quarter of the plot, with an arrow to the square
        set corner [list [expr {($qa + $qb) / 2}] [expr {($qa_b + $qb_b) / 2}]]
        set place {0.6 0.8}
        append script "set label \"largest square\\nSNM [format %.1f [expr {$figure * 1e3}]] mV\" at [join $place ,] left\n"
        append script "set arrow from [lindex $place 0],[expr {[lindex $place 1] - 0.08}] to [join $corner ,] lw 1\n"
        append script "set title 'storing [expr {$stored ? "Q = 1" : "Q = 0"}]' font ',11'\n"
        append script "set xlabel 'Q (V)'\nset ylabel 'QB (V)'\nset size ratio -1\n"
        append script "set xrange \[0:1.1\]\nset yrange \[0:1.1\]\nset grid\nset key bottom left font ',9'\n"
        append script "plot '$forced' using 1:2 with lines lw 2 lc rgb '#0060ad' title 'Q forced, QB read',\
            '$read' using 2:1 with lines lw 2 lc rgb '#dd181f' title 'QB forced, Q read'\n"
    }
    append script "unset multiplot\n"
    gnuplot butterfly $script
}

# settled VWWL against code, with the ideal level and the error against it
proc vwwl_code {} {
    global results plots
    set rows [read_table [file join $results wwl_levels.txt]]
    set plot {}
    set errors {}
    set colors {tt "#000000" ss "#0060ad" ff "#dd181f" sf "#009e73" fs "#e69f00"}
    foreach corner {tt ss ff sf fs} {
        set data ""
        foreach row $rows {
            if {[dict get $row corner] eq $corner} {
                append data "[number [dict get $row code] code] [number [dict get $row vwwl_mv] vwwl]\
                    [number [dict get $row ideal_mv] ideal] [number [dict get $row error_mv] error]\n"
                set vdd [dict get $row vdd]
            }
        }
        if {$data eq ""} {
            error "wwl_levels.txt has no rows at $corner"
        }
        set path [file join $plots vwwl_$corner.dat]
        osamar::write_text $path $data
        set color [dict get $colors $corner]
        lappend plot "'$path' using 1:2 with points pt 7 ps 1 lc rgb '$color' title '$corner, $vdd V'" \
            "'$path' using 1:3 with lines lc rgb '$color' dt 2 notitle"
        lappend errors "'$path' using 1:4 with linespoints pt 7 ps 1 lc rgb '$color' title '$corner'"
    }
    set script "set multiplot layout 2,1 title 'Settled VWWL of the wwl bench, nominal (schematic, runs/curves/run.tcl wwl)'\n"
    append script "set lmargin 10\nset rmargin 18\nset xrange \[-0.3:7.3\]\nset xtics 1\nset grid\n"
    append script "set ylabel 'VWWL (mV)'\nset format x ''\nset key outside right top Left reverse font ',9'\n"
    append script "set label 'dashed: (0.72 + 0.03 code) VDD' at graph 0.02, graph 0.9 left font ',9'\n"
    append script "plot [join $plot ", \\\n  "]\n"
    append script "unset label\nset format x '%g'\nset xlabel 'code'\nset ylabel 'VWWL - ideal (mV)'\nset yrange \[-22:22\]\n"
    append script "set arrow 1 from graph 0, first 20 to graph 1, first 20 nohead dt 4\n"
    append script "set arrow 2 from graph 0, first -20 to graph 1, first -20 nohead dt 4\n"
    append script "set label 'limit 20 mV' at graph 0.02, first 16 left font ',9'\n"
    append script "plot [join $errors ", \\\n  "]\nunset multiplot\n"
    gnuplot vwwl_code $script
}

# the read of row 15 in the access bench at ss, extracted column
proc read_wave {} {
    global build results
    set figures [osamar::values [osamar::read_text [file join $results access.txt]]]
    set column [osamar::need $figures slowest_column]
    set columns [osamar::read_columns [file join $build access_wave.txt]]
    foreach name [list v(clk) v(xdut.rwl15) v(xdut.rbl$column) v(q$column)] {
        if {![dict exists $columns $name]} {
            error "access_wave.txt has no column $name"
        }
    }
    set path [file join $build access_wave.txt]
    set rwl [osamar::need $figures t_rwl]
    set q [osamar::need $figures t_q]
    set script "set title 'Read of row 15 at ss, 1.08 V, -40 C, column $column (extracted column, access bench)'\n"
    append script "set xlabel 'time (ns)'\nset ylabel 'voltage (V)'\nset xrange \[[expr {[osamar::need $figures t_clk] * 1e9 - 0.5}]:[expr {$q * 1e9 + 2.5}]\]\nset yrange \[-0.1:1.25\]\n"
    append script "set grid\nset key outside right font ',10'\n"
    append script "set arrow from [expr {$rwl * 1e9}],0.54 to [expr {$q * 1e9}],0.54 heads lw 1.5\n"
    append script "set label sprintf('read access %.3f ns', [osamar::need $figures t_access_ns]) at\
        [expr {$q * 1e9 + 0.1}],0.62 left\n"
    append script "plot '$path' using (\$1*1e9):2 with lines lw 1.5 lc rgb '#888888' title 'CLK',\
        '' using (\$1*1e9):3 with lines lw 2 lc rgb '#009e73' title 'RWL15',\
        '' using (\$1*1e9):4 with lines lw 2 lc rgb '#0060ad' title 'RBL$column',\
        '' using (\$1*1e9):5 with lines lw 2 lc rgb '#dd181f' title 'Q$column'\n"
    gnuplot read_wave $script
}

# loop gain at fs, code 0 and 7, idle and under write load
proc loop_bode {} {
    global build results
    set dir [file join $build loop spec loop fs]
    set files {}
    foreach name {c0_idle c0_write c7_idle c7_write} {
        lappend files $name [file join $dir loop_$name.txt]
    }
    set loop [osamar::loop_cases $files]
    set worst [dict get $loop worst]
    set result [dict get $loop cases $worst]
    set ugf [dict get $result ugf]
    set pm [dict get $result pm]
    set script "set multiplot layout 2,1 title 'WWL regulator loop gain at fs, 1.08 V, 85 C (schematic, loop bench)'\n"
    append script "set logscale x\nset xrange \[1e3:2e8\]\nset grid\nset lmargin 10\nset rmargin 3\n"
    append script "set format x ''\nset ylabel 'gain (dB)'\nset yrange \[-60:60\]\nset key top right font ',9'\n"
    append script "set label 3 'idle and write load lie on top of each other' at graph 0.02, graph 0.1 left font ',9'\n"
    append script "set arrow 1 from $ugf, graph 0 to $ugf, graph 1 nohead dt 3\n"
    append script "set label 1 sprintf('%.2f MHz', [expr {$ugf * 1e-6}]) at $ugf, graph 0.55 left offset 0.5,0\n"
    set gain {}
    set phase {}
    foreach {name path} $files color {"#0060ad" "#dd181f" "#009e73" "#e69f00"} {
        set title [string map {c0_ "code 0, " c7_ "code 7, " idle idle write "write load"} $name]
        lappend gain "'$path' using 1:2 with lines lw 2 lc rgb '$color' title '$title'"
        lappend phase "'$path' using 1:3 with lines lw 2 lc rgb '$color' notitle"
    }
    append script "plot [join $gain ", \\\n  "]\n"
    append script "set format x '10^{%T}'\nset xlabel 'frequency (Hz)'\nset ylabel 'phase (deg)'\nset yrange \[-200:20\]\n"
    append script "set ytics 45\nunset label 1\nunset label 3\n"
    append script "set arrow 2 from $ugf,-180 to $ugf,[expr {$pm - 180}] heads lw 1.5\n"
    append script "set label 2 sprintf('phase margin %.1f deg (%s, the worst case)', $pm, '[string map {c0 "code 0" c7 "code 7" _ ", "} $worst]')\
        at $ugf,-165 right offset -1,0\n"
    append script "set arrow 3 from graph 0, first -180 to graph 1, first -180 nohead dt 4\n"
    append script "plot [join $phase ", \\\n  "]\nunset multiplot\n"
    gnuplot loop_bode $script
}

# the margins dies of make mc, sorted, with mean - 3 sigma
proc mc_margins {} {
    global root plots
    set path [file join $root runs mc result.txt]
    set dies [dict create]
    foreach line [split [osamar::read_text $path] \n] {
        if {[regexp {^(sf|fs)\s+(\d+)\s+\d+\s+\d+\s+-?\d+\s+\d\s+([-0-9.]+)\s+([-0-9.]+)\s*$} $line - corner seed wm snm]} {
            dict lappend dies $corner [list [number $wm wm] [number $snm snm]]
        }
    }
    set script "set multiplot layout 1,2 title 'make mc: margins dies at 1.08 V, schematic with mismatch (runs/mc/result.txt)'\n"
    append script "set grid\nset xlabel 'die, sorted'\nset key top left Left reverse font ',9'\n"
    foreach index {0 1} figure {"fresh write margin (mV)" "aged HS-SNM (mV)"} {
        set plot {}
        append script "unset arrow\nunset label\nset ylabel '$figure'\nset yrange \[0:380\]\n"
        append script "set arrow from graph 0, first 30 to graph 1, first 30 nohead dt 4 lc rgb 'black'\n"
        append script "set label 'limit 30 mV' at graph 0.02, first 40 left font ',9'\n"
        foreach corner {sf fs} color {"#0060ad" "#dd181f"} {
            set values [lsort -real [lmap die [dict get $dies $corner] {lindex $die $index}]]
            set spread [osamar::spread $values]
            set data ""
            set rank 0
            foreach value $values {
                append data "[incr rank] $value\n"
            }
            set file [file join $plots mc_${corner}_$index.dat]
            osamar::write_text $file $data
            set low [dict get $spread low]
            append script "set arrow from graph 0, first $low to graph 1, first $low nohead lc rgb '$color' dt 2\n"
            lappend plot "'$file' using 1:2 with points pt 7 ps 0.7 lc rgb '$color'\
                title sprintf('$corner, %d dies, mean - 3 sigma %.1f mV', [llength $values], $low)"
        }
        append script "plot [join $plot ", \\\n  "]\n"
    }
    append script "unset multiplot\n"
    gnuplot mc_margins $script
}

set chosen [expr {$argv eq {} ? $figures : $argv}]
foreach figure $chosen {
    if {$figure ni $figures} {
        puts stderr "plot.tcl: unknown figure $figure (one of $figures)"
        exit 1
    }
    if {[catch {$figure} message]} {
        puts stderr "plot.tcl $figure: $message"
        exit 1
    }
}
