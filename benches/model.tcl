set here [file dirname [info script]]
foreach name {kit sequence margins model} {
    source [file join $here .. tcl $name.tcl]
}

set condition [osamar::condition]
set vdd [dict get $condition vdd]
set temp [dict get $condition temp]
set netlists [osamar::netlists {bitcol rowdec wwlgen wdrv sense ctrl}]
set includes [join [lmap file $netlists {string cat ".include \"$file\""}] \n]
set dir [osamar::workdir model]
set read_code 7
set half [expr {$vdd / 2}]

proc deck_start {title} {
    global includes temp
    return "* model: $title\n[osamar::header]\n$includes\n.temp $temp\n"
}

# the next stage on Q, as in the access bench
set q_load "xqp qn q vdd vdd sg13_lv_pmos w=0.3u l=0.13u\nxqn qn q 0 0 sg13_lv_nmos w=0.15u l=0.13u\n"

# loads of the other 15 columns, as in the start bench
set other_columns ""
for {set row 0} {$row < 16} {incr row} {
    append other_columns "xcw$row wwl$row 0 cparasitic C=19f\nxcr$row rwl$row 0 cparasitic C=16f\n"
}
append other_columns "xcp pchb 0 cparasitic C=94f\nxcq qle 0 cparasitic C=28f\nxcs rbldn 0 cparasitic C=14f\n"
append other_columns "xce0 wen0 0 cparasitic C=47f\nxce1 wen1 0 cparasitic C=50f\nxcd dl0 0 cparasitic C=5f\n"

# level generator, settled at every code
set deck [deck_start "level generator at every code"]
append deck "vsup vdd 0 $vdd\nven en 0 $vdd\nib vdd ibias 5u\nrb vdd ibias 50meg\n"
append deck "vtc0 tc0 0 0\nvtc1 tc1 0 0\nvtc2 tc2 0 0\n"
append deck "xgen en ibias tc0 tc1 tc2 vwwl_gen vwwl vdd 0 wwlgen\n"
append deck [osamar::vwwl_rail vwwl_gen vwwl]
set wwl [lmap row [osamar::indices 16] {string cat wwl$row}]
set rwl [lmap row [osamar::indices 16] {string cat rwl$row}]
append deck "xrow 0 0 0 0 0 0 vwwl [join $wwl] [join $rwl] vdd 0 rowdec\n"
append deck ".control\n"
foreach code [osamar::indices 8] {
    foreach bit {0 1 2} {
        append deck "alter vtc$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    append deck "op\nlet ratio = v(vwwl) / v(vdd)\necho vwwl_ratio_$code = \$&ratio\n"
}
append deck ".endc\n.end\n"
set values [osamar::values [osamar::ngspice [osamar::write_text [file join $dir levels.sp] $deck]]]
set levels [lmap code [osamar::indices 8] {osamar::need $values vwwl_ratio_$code}]

# lowest writing level of row 15
# Column a holds 0 and is written 1, column b holds 1 and is written 0, each through its own
# write driver and WWL driver stage on its own level, in one 9.5 ns pulse after a precharge.
set deck [deck_start "lowest writing level of row 15"]
append deck ".param vsup=$vdd\n.options rshunt=1e12\n"
append deck "vsup vdd 0 $vdd\nvlevel1 vwwl1 0 $vdd\nvlevel0 vwwl0 0 $vdd\n"
append deck "vpchb pchb_s 0 [osamar::pwl 0 {10 {{vsup}}}]\nrpchb pchb_s pchb 500\n"
append deck "vwen wen_s 0 [osamar::pwl 0 {10.2 {{vsup}} 19.7 0}]\nrwen wen_s wen 500\nrwwe wen_s wwe 500\n"
append deck "vsel sel_s 0 $vdd\nrpl sel_s pl 500\nrph sel_s ph 500\n"
append deck "vda da 0 $vdd\nvdb db 0 0\n"
foreach side {a b} level {vwwl1 vwwl0} {
    append deck "xr$side wwe pl ph $level wwl$side vdd 0 wwldrv\nxl$side wwl$side 0 cparasitic C=19f\n"
    append deck "xcol$side [lrepeat 15 0] wwl$side [lrepeat 16 0] wbl$side wblb$side rbl$side vdd 0 bitcol\n"
    append deck "xw$side pchb wen d$side wbl$side wblb$side vdd 0 wdrv\nvrbl$side rbl$side 0 $vdd\n"
}
set ic {}
foreach row [osamar::indices 16] {
    set a [expr {$row == 15 ? 0 : $vdd}]
    lappend ic "v(xcola.q$row)=$a v(xcola.qb$row)=[expr {$vdd - $a}]" "v(xcolb.q$row)=$vdd v(xcolb.qb$row)=0"
}
append deck ".ic [join $ic "\n+ "]\n.save v(xcola.q15) v(xcolb.q15)\n.end\n"
set session [osamar::session [osamar::write_text [file join $dir write.sp] $deck]]

proc pulse_writes {level_1 level_0} {
    global session vdd
    osamar::command session "alter vlevel1 dc=$level_1\nalter vlevel0 dc=$level_0\ntran 0.05n 21n 0 0.2n"
    set text [osamar::command session "meas tran qa find v(xcola.q15) at=20.9n\nmeas tran qb find v(xcolb.q15) at=20.9n"]
    set values [osamar::values [join $text \n]]
    list [expr {[osamar::need $values qa] > 0.8 * $vdd}] [expr {[osamar::need $values qb] < 0.2 * $vdd}]
}

set write_ratios [dict create]
foreach side {cold hot} side_temp {-40 85} {
    osamar::command session "reset\noption temp=$side_temp"
    if {[pulse_writes $vdd $vdd] ne {1 1}} {
        error "row 15 is not written both ways by a pulse at VDD, $side_temp C"
    }
    set brackets [dict create 1 [list [expr {0.5 * $vdd}] $vdd] 0 [list [expr {0.5 * $vdd}] $vdd]]
    for {set step 0} {$step < 8} {incr step} {
        set trials [dict map {bit bracket} $brackets {osamar::midpoint $bracket}]
        foreach bit {1 0} passed [pulse_writes [dict get $trials 1] [dict get $trials 0]] {
            dict set brackets $bit [osamar::bisect [dict get $brackets $bit] [dict get $trials $bit] $passed]
        }
    }
    set lowest [osamar::worse_direction [lindex [dict get $brackets 1] 1] [lindex [dict get $brackets 0] 1]]
    dict set write_ratios $side [expr {$lowest / $vdd}]
}
osamar::finish session

# read bitline: the extracted column and the sense stage on one forced RBL
# Row 15 holds 0 and the other rows 1, so that no other cell's read stack helps the discharge.
# Each block has its own ammeter, and the AC current gives each block's capacitance at a bias.
proc rbl_deck {title analyses} {
    global vdd q_load
    set deck [deck_start $title]
    append deck ".options rshunt=1e12\n"
    append deck "vsup vdd 0 $vdd\nvrbl force 0 dc $vdd ac 1\nvcolumn force rbl_col 0\nvsense force rbl_sa 0\n"
    append deck "vrwl rwl15 0 $vdd\nvpchb pchb 0 $vdd\nvqle qle 0 $vdd\nvwpchb wpchb 0 0\n"
    append deck "xcol [lrepeat 16 0] [lrepeat 15 0] rwl15 wbl wblb rbl_col vdd 0 bitcol\n"
    append deck "xwd wpchb 0 0 wbl wblb vdd 0 wdrv\n"
    append deck "xsa pchb qle 0 rbl_sa q vdd 0 sense\n$q_load"
    set nodeset {}
    foreach row [osamar::indices 16] {
        set q [expr {$row == 15 ? 0 : $vdd}]
        lappend nodeset "v(xcol.q$row)=$q v(xcol.qb$row)=[expr {$vdd - $q}]"
    }
    append deck ".nodeset [join $nodeset "\n+ "]\n"
    append deck ".control\n$analyses.endc\n.end\n"
    return $deck
}

set sweep "dc vrbl $vdd 0 -0.001\nwrdata %s v(force) i(vcolumn) i(vsense) v(xsa.rblb) v(xcol.q15) v(xcol.qb15)\n"
set analyses "set wr_singlescale\nset wr_vecnames\n[format $sweep [file join $dir read_on.txt]]"
append analyses "alter vrwl dc=0\n[format $sweep [file join $dir read_off.txt]]"
append analyses "dc vrwl 0 $vdd 0.005\nwrdata [file join $dir gate.txt] v(rwl15) i(vcolumn)\n"
osamar::ngspice [osamar::write_text [file join $dir rbl_dc.sp] [rbl_deck "read bitline, DC" $analyses]]

set on [osamar::read_table [file join $dir read_on.txt]]
set off [osamar::read_table [file join $dir read_off.txt]]
set force [osamar::column $on v(force)]
foreach table [list $on $off] {
    foreach q [osamar::column $table v(xcol.q15)] qb [osamar::column $table v(xcol.qb15)] {
        if {$q > 0.2 * $vdd || $qb < 0.8 * $vdd} {
            error "row 15 did not hold 0 during the RBL sweep (q15 [format %.3f $q] V)"
        }
    }
}
set inverted [osamar::column $on v(xsa.rblb)]
set v_trip [osamar::crossing $force $inverted $half]
set read_current [osamar::column $on i(vcolumn)]
set keeper_current [lmap current [osamar::column $on i(vsense)] {expr {-$current}}]
set i_read [osamar::swing_mean $force $read_current $v_trip $vdd]
set i_keeper [osamar::swing_mean $force $keeper_current $v_trip $vdd]
set i_leak [osamar::swing_mean [osamar::column $off v(force)] [osamar::column $off i(vcolumn)] $v_trip $vdd]

# Near its trip the sense stage's keeper current lags its output, which AC reads as a large
# capacitance on RBL that holds no charge. The capacitance is therefore taken where the sense
# output rests at a rail, and the trip region is left to t_sense.
set biases [osamar::rest_points $force $inverted $vdd]
set caps [file join $dir rbl_ac.txt]
file delete $caps
set analyses "foreach bias $biases\n  alter vrbl dc=\$bias\n  ac lin 1 10meg 10meg\n"
append analyses "  let c_column = imag(i(vcolumn)) / (2 * pi * 1e7)\n  let c_sense = imag(i(vsense)) / (2 * pi * 1e7)\n"
append analyses "  echo \$bias \$&c_column \$&c_sense >> $caps\nend\n"
osamar::ngspice [osamar::write_text [file join $dir rbl_ac.sp] [rbl_deck "read bitline, AC" $analyses]]

set bias_points {}
set column_caps {}
set sense_caps {}
foreach line [split [string trim [read [set file [open $caps]]]] \n] {
    lassign $line bias c_column c_sense
    foreach value [list $bias $c_column $c_sense] {
        if {![osamar::is_real $value] || [llength $line] != 3} {
            error "garbled AC point of the read bitline: '$line'"
        }
    }
    lappend bias_points $bias
    lappend column_caps $c_column
    lappend sense_caps $c_sense
}
close $file
if {[llength $bias_points] != [llength $biases]} {
    error "[llength $bias_points] of [llength $biases] AC points of the read bitline were written"
}
set c_column [osamar::swing_mean $bias_points $column_caps $v_trip $vdd]
set c_sense [osamar::swing_mean $bias_points $sense_caps $v_trip $vdd]
set c_rbl [expr {$c_column + $c_sense}]

# sense stage delay, RBL falling at the slope that the model gives it
# A stage whose keeper holds RBL above its trip has no delay to measure; the model then gives
# no access, whatever t_sense is.
set t_sense {}
if {$i_read > $i_keeper} {
    set fall [expr {$c_rbl * $vdd / ($i_read - $i_keeper) * 1e9}]
    set deck [deck_start "sense stage delay"]
    append deck "vsup vdd 0 $vdd\nvrbl rbl 0 pwl(0 $vdd 1n $vdd [format %.6gn [expr {1 + $fall}]] 0)\n"
    append deck "vpchb pchb 0 $vdd\nvqle qle 0 $vdd\nxsa pchb qle 0 rbl q vdd 0 sense\n$q_load"
    append deck ".ic v(xsa.qs)=$vdd\n.save v(rbl) v(q)\n"
    append deck ".control\ntran 1p [format %.6gn [expr {3 + 2 * $fall}]] 0 5p\n"
    append deck "meas tran t_trip when v(rbl)=$v_trip fall=1\nmeas tran t_q when v(q)=$half fall=1\n"
    append deck "let t_sense = t_q - t_trip\necho t_sense = \$&t_sense\n.endc\n.end\n"
    set values [osamar::values [osamar::ngspice [osamar::write_text [file join $dir sense.sp] $deck]]]
    set t_sense [osamar::need $values t_sense]
}

# transistor read
# ctrl, the level generator with its rail, rowdec, the extracted column, its write driver and
# sense stage, from an operating point with EN high at code 7: a write of 0 into row 15, which
# starts at 1 like every other row, then its read.
set deck [deck_start "transistor read of row 15"]
append deck ".param vsup=$vdd\n.options method=gear rshunt=1e12\n"
append deck "vsup vdd 0 {vsup}\n"
append deck "vclk clk_s 0 pulse({vsup} 0 10n 0.1n 0.1n 9.9n 20n)\nrclk clk_s clk 500\n"
append deck "ven en_s 0 {vsup}\nren en_s en 500\nib vdd ibias 5u\nrb vdd ibias 50meg\n"
append deck "vtc tc_s 0 {vsup}\nrtc0 tc_s tc0 500\nrtc1 tc_s tc1 500\nrtc2 tc_s tc2 500\n"
append deck "va a_s 0 {vsup}\nra0 a_s a0 500\nra1 a_s a1 500\nra2 a_s a2 500\nra3 a_s a3 500\n"
append deck "vbwe bwe_s 0 {vsup}\nrbwe0 bwe_s bwe0 500\nrbwe1 bwe_s bwe1 500\nvd d_s 0 0\n"
foreach bit [osamar::indices 16] {
    append deck "rd$bit d_s d$bit 500\n"
}
append deck "vwe we_s 0 pwl(0 {vsup} 22n {vsup} 22.1n 0)\nrwe we_s we 500\n"
append deck "vre re_s 0 pwl(0 0 22n 0 22.1n {vsup})\nrre re_s re 500\n"
set data [lmap bit [osamar::indices 16] {string cat d$bit}]
set latched [lmap bit [osamar::indices 16] {string cat dl$bit}]
append deck "xctrl clk en a0 a1 a2 a3 we re bwe0 bwe1 [join $data] tc0 tc1 tc2 al0 al1 al2 al3 [join $latched]"
append deck " tl0 tl1 tl2 pchb wwe rwe wen0 wen1 qle rbldn vdd 0 ctrl\n"
append deck "xgen en ibias tl0 tl1 tl2 vwwl_gen vwwl vdd 0 wwlgen\n"
append deck [osamar::vwwl_rail vwwl_gen vwwl]
append deck "xrow al0 al1 al2 al3 wwe rwe vwwl [join $wwl] [join $rwl] vdd 0 rowdec\n"
append deck "xcol [join $wwl] [join $rwl] wbl wblb rbl vdd 0 bitcol\n"
append deck "xwd pchb wen0 dl0 wbl wblb vdd 0 wdrv\nxsa pchb qle rbldn rbl q vdd 0 sense\n$q_load$other_columns"
set ic [lmap row [osamar::indices 16] {string cat "v(xcol.q$row)={vsup} v(xcol.qb$row)=0"}]
append deck ".ic [join $ic "\n+ "]\n+ v(xsa.qs)={vsup}\n"
append deck ".save v(clk) v(rwl15) v(q) v(xcol.q15)\n"
append deck ".control\ntran 0.01n 40n 0 0.02n\n"
append deck "set wr_singlescale\nset wr_vecnames\nwrdata [file join $dir wordline.txt] v(rwl15)\n"
append deck "meas tran q15_written find v(xcol.q15) at=29n\nmeas tran q_end find v(q) at=39.5n\n"
append deck "meas tran t_clk when v(clk)=$half fall=1 from=20n\nmeas tran t_rwl when v(rwl15)=$half rise=1 from=20n\n"
append deck "if q_end lt $half\n  meas tran t_q when v(q)=$half fall=1 from=20n\nend\n"
append deck ".endc\n.end\n"
set values [osamar::values [osamar::ngspice [osamar::write_text [file join $dir read.sp] $deck]]]
if {[osamar::need $values q15_written] > 0.2 * $vdd} {
    error "row 15 was not written to 0 before its read"
}
set t_rwl [expr {[osamar::need $values t_rwl] - [osamar::need $values t_clk]}]
if {[osamar::need $values q_end] < $half} {
    set t_transistor [expr {[osamar::need $values t_q] - [osamar::need $values t_rwl]}]
} else {
    set t_transistor Inf
}

# read stack turning on along the RWL edge of the read
set gate [osamar::read_table [file join $dir gate.txt]]
set edge [osamar::read_table [file join $dir wordline.txt]]
set t_turn_on [osamar::turn_on_delay [osamar::column $edge time] [osamar::column $edge v(rwl15)] \
                   [osamar::column $gate v(rwl15)] [osamar::column $gate i(vcolumn)] $vdd]

# the model on the same read
set scalars [dict create c_rbl $c_rbl i_read $i_read i_keeper $i_keeper v_trip_ratio [expr {$v_trip / $vdd}] \
                 t_rwl $t_rwl t_turn_on $t_turn_on t_sense $t_sense]
set ratios [dict create vwwl_ratio [concat {*}[lmap code [osamar::indices 8] {list $code [lindex $levels $code]}]] \
                write_ratio_cold [list * [dict get $write_ratios cold]] write_ratio_hot [list * [dict get $write_ratios hot]]]
set params [osamar::write_text [file join $dir model.txt] [osamar::parameter_text $scalars $ratios]]
set model_dir [file join $osamar::root model]
set binary [file join $dir read.vvp]
exec iverilog -g2012 -o $binary [file join $model_dir osamar_model.sv] [file join $model_dir osamar_model_read.sv] 2>@1
set output [exec vvp -n $binary +params=$params +vdd=$vdd +temp=$temp +code=$read_code 2>@1]
osamar::write_text [file join $dir icarus.log] $output
set model_values [osamar::values $output]
if {[osamar::need $model_values read_valid]} {
    if {[osamar::need $model_values q_read] != 0} {
        error "the model read [osamar::need $model_values q_read] from row 15 after a write of 0"
    }
    set t_model [expr {[osamar::need $model_values t_clk_q_ns] * 1e-9 - $t_rwl}]
} else {
    set t_model Inf
}

# figures
proc show {name value {scale 1} {digits 4}} {
    if {$value eq "Inf" || $value eq "NaN"} {
        puts "$name = [string tolower $value]"
    } else {
        puts "$name = [format %.${digits}g [expr {$value * $scale}]]"
    }
}
show t_access_transistor_ns $t_transistor 1e9
show t_access_model_ns $t_model 1e9
show err_pct [osamar::access_error $t_model $t_transistor]
show c_rbl_ff $c_rbl 1e15
show c_column_ff $c_column 1e15
show c_sense_ff $c_sense 1e15
show i_read_ua $i_read 1e6
show i_keeper_ua $i_keeper 1e6
show i_leak_ua $i_leak 1e6
show v_trip_ratio [expr {$v_trip / $vdd}]
if {$t_sense ne {}} {
    show t_sense_ns $t_sense 1e9
}
show t_rwl_ns $t_rwl 1e9
show t_turn_on_ns $t_turn_on 1e9
show t_clk_q_transistor_ns [expr {$t_transistor eq "Inf" ? "Inf" : $t_transistor + $t_rwl}] 1e9
foreach code [osamar::indices 8] {
    show vwwl_ratio_$code [lindex $levels $code]
}
show write_ratio_cold [dict get $write_ratios cold]
show write_ratio_hot [dict get $write_ratios hot]
show read_code $read_code
