# types out benches/leak.sp (the macro's deck) and benches/leak_column.sp (the drawn column's)
set here [file dirname [info script]]

# name, data held, D of the write driver
set states {
    one_d0 one 0
    one_d1 one 1
    zero_d0 zero 0
    zero_d1 zero 1
    alt_d0 alternate 0
    alt_d1 alternate 1
}
set rows 16
set settle_us 40
set window_us 4
set settle_limit_pct 2

# A column holding both values leaks through the precharge devices of both write bitlines,
# where a uniform column leaves one bitline without a cell at 0. That makes it the worst state at
# ff, where the row binds, so the macro holds alternate rows.
set macro_data alternate

proc stored {data row} {
    switch -- $data {
        one {return 1}
        zero {return 0}
        alternate {return [expr {$row % 2 == 0}]}
    }
    error "unknown data state $data"
}

proc described {data} {
    return [dict get {one "every cell at Q = 1" zero "every cell at Q = 0"
        alternate "Q = 1 on even rows, Q = 0 on odd rows"} $data]
}

proc level {bit} {
    return [expr {$bit ? "{vsup}" : 0}]
}

proc cell_states {prefix data} {
    set ic {}
    for {set row 0} {$row < $::rows} {incr row} {
        set q [stored $data $row]
        lappend ic "v($prefix.q$row)=[level $q]" "v($prefix.qb$row)=[level [expr {!$q}]]"
    }
    return $ic
}

proc slice {name data d} {
    set lines [list "" "* slice $name: [described $data], D = $d"]
    lappend lines "vdd_$name vdd_$name 0 {vsup}"
    lappend lines "vcol_$name vdd_$name colvdd_$name 0"
    lappend lines "xcol_$name [lrepeat [expr {2 * $::rows}] wl_$name] wbl_$name wblb_$name rbl_$name colvdd_$name 0 bitcol"
    lappend lines "vwbl_$name wbld_$name wbl_$name 0"
    lappend lines "vwblb_$name wblbd_$name wblb_$name 0"
    lappend lines "vrbl_$name rbls_$name rbl_$name 0"
    lappend lines "xwd_$name pchb_$name wen_$name d_$name wbld_$name wblbd_$name vdd_$name 0 wdrv"
    lappend lines "xsa_$name pchb_$name qle_$name rbldn_$name rbls_$name q_$name vdd_$name 0 sense"
    lappend lines "rwl_$name wl_$name 0 500"
    lappend lines "rpchb_$name vdd_$name pchb_$name 500"
    lappend lines "rrbldn_$name vdd_$name rbldn_$name 500"
    lappend lines "rqle_$name qle_$name 0 500"
    lappend lines "rwen_$name wen_$name 0 500"
    lappend lines "rd_$name [expr {$d ? "vdd_$name" : 0}] d_$name 500"
    lappend lines "xqp_$name qn_$name q_$name vddl vddl sg13_lv_pmos w=0.3u l=0.13u"
    lappend lines "xqn_$name qn_$name q_$name 0 0 sg13_lv_nmos w=0.15u l=0.13u"
    lappend lines ".ic [join [concat [cell_states xcol_$name $data] [list v(xsa_$name.qs)=0]] { }]"
    return $lines
}

proc saved {} {
    set names [list v(vdd_[lindex $::states 0])]
    set last [expr {$::rows - 1}]
    foreach {name data d} $::states {
        lappend names i(vdd_$name) i(vcol_$name) i(vwbl_$name) i(vwblb_$name) i(vrbl_$name) \
            v(xcol_$name.q0) v(xcol_$name.q$last)
    }
    return $names
}

# first and last row, which in the alternate state hold both values
proc holding {} {
    set first [lindex $::states 0]
    set lines [list "" "* every cell must still hold its data" \
                   "meas tran supply find v(vdd_$first) at=${::settle_us}u"]
    foreach {name data d} $::states {
        foreach row [list 0 [expr {$::rows - 1}]] {
            set node v(xcol_$name.q$row)
            lappend lines "meas tran q_${name}_$row find $node at=${::settle_us}u"
            set lost [expr {[stored $data $row] ? "q_${name}_$row < 0.9 * supply" : "q_${name}_$row > 0.1 * supply"}]
            lappend lines "if $lost" "  echo leak: slice $name lost the data of row $row" "  quit 1" "end"
        }
    }
    return $lines
}

# A bitline current counts only where it flows into the column, because a current that
# leaves on WBL into the write driver's pull-down has already entered at the VDD pin.
proc counting {} {
    set late_from [expr {$::settle_us - $::window_us}]
    set early_to [expr {$::settle_us / 2}]
    set early_from [expr {$early_to - $::window_us}]
    set lines [list "" "* column: its VDD pin and what flows into it on WBL, WBLB and RBL"]
    foreach {name data d} $::states {
        foreach {window from to} [list late $late_from $::settle_us early $early_from $early_to] {
            lappend lines "meas tran pin_${name}_$window avg i(vcol_$name) from=${from}u to=${to}u"
            set sum pin_${name}_$window
            foreach line {wbl wblb rbl} {
                lappend lines "meas tran ${line}_${name}_$window avg i(v${line}_$name) from=${from}u to=${to}u"
                append sum " + (${line}_${name}_$window + abs(${line}_${name}_$window)) / 2"
            }
            lappend lines "let col_${name}_$window = $sum"
            lappend lines "meas tran slice_${name}_$window avg i(vdd_$name) from=${from}u to=${to}u"
        }
    }
    lappend lines "" "* per bit, and the drift from half the settling time to all of it"
    foreach {name data d} $::states {
        lappend lines "let i_${name}_na = col_${name}_late / $::rows * 1e9"
        foreach line {pin wbl wblb rbl} {
            lappend lines "let i_${name}_${line}_na = ${line}_${name}_late / $::rows * 1e9"
        }
        lappend lines "let i_slice_${name}_na = -slice_${name}_late / $::rows * 1e9"
        foreach figure [list i_${name}_na i_${name}_pin_na i_${name}_wbl_na i_${name}_wblb_na i_${name}_rbl_na i_slice_${name}_na] {
            lappend lines "echo $figure = \$&$figure"
        }
    }
    foreach {name data d} $::states {
        foreach what {col slice} {
            set figure ${what}_${name}_settle_pct
            lappend lines "let $figure = 100 * abs(${what}_${name}_late - ${what}_${name}_early) / abs(${what}_${name}_late)"
            lappend lines "echo $figure = \$&$figure"
            lappend lines "if $figure > $::settle_limit_pct" "  echo leak: $what $name has not settled" "  quit 1" "end"
        }
    }
    return $lines
}

proc write_deck {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

# the macro's deck
set deck {
    "* leak: standby current of one column with its wdrv and sense stage, and of the macro"
    "* generated by benches/gen_leak.tcl: edit the script, not this deck"
    ""
    ".include ../build/netlist/bitcol.spice"
    ".include ../build/netlist/rowdec.spice"
    ".include ../build/netlist/wwlgen.spice"
    ".include ../build/netlist/wdrv.spice"
    ".include ../build/netlist/sense.spice"
    ".include ../build/netlist/ctrl.spice"
    ".include ../spice/osamar.spice"
    ""
    ".param vsup={vdd}"
    ".options method=gear klu"
}
foreach {name data d} $states {
    lappend deck {*}[slice $name $data $d]
}

# macro with CLK parked low, every pin low, IBIAS still flowing
lappend deck "" "* macro in standby, [described $macro_data]"
lappend deck "vmac vmac 0 {vsup}" "vbias vbias 0 {vsup}" "ibias vbias ibias 5u" "rbias vbias ibias 50meg"
set pins {clk en tc0 tc1 tc2 a0 a1 a2 a3 we re bwe0 bwe1}
set outputs {}
for {set bit 0} {$bit < 16} {incr bit} {
    lappend pins d$bit
    lappend outputs q$bit
}
lappend deck "xdut vmac 0 clk en ibias [join [lrange $pins 2 end]] [join $outputs] osamar"
foreach pin $pins {
    lappend deck "r_$pin $pin 0 500"
}
foreach out $outputs {
    lappend deck "xqp_$out qn_$out $out vddl vddl sg13_lv_pmos w=0.3u l=0.13u"
    lappend deck "xqn_$out qn_$out $out 0 0 sg13_lv_nmos w=0.15u l=0.13u"
}
for {set column 0} {$column < 16} {incr column} {
    lappend deck ".ic [join [concat [cell_states xdut.xcol$column $macro_data] [list v(xdut.xsa$column.qs)=0]] { }]"
}
lappend deck "" "* output loads, on a supply of their own" "vload vddl 0 {vsup}"

lappend deck "" ".control" "save i(vmac) i(vbias) [join [saved] { }]"
lappend deck "tran [expr {$settle_us / 200.0}]u ${settle_us}u"
lappend deck {*}[holding]
lappend deck {*}[counting]
set late_from [expr {$settle_us - $window_us}]
set early_to [expr {$settle_us / 2}]
lappend deck "" "* macro, IBIAS included"
lappend deck "let macro = -i(vmac) - i(vbias)"
lappend deck "meas tran macro_late avg macro from=${late_from}u to=${settle_us}u"
lappend deck "meas tran macro_early avg macro from=[expr {$early_to - $window_us}]u to=${early_to}u"
lappend deck "meas tran bias avg i(vbias) from=${late_from}u to=${settle_us}u"
lappend deck "let i_macro_per_bit_na = macro_late / 256 * 1e9"
lappend deck "let ibias_ua = -bias * 1e6"
lappend deck "echo i_macro_per_bit_na = \$&i_macro_per_bit_na"
lappend deck "echo ibias_ua = \$&ibias_ua"
lappend deck "let macro_settle_pct = 100 * abs(macro_late - macro_early) / abs(macro_late)"
lappend deck "echo macro_settle_pct = \$&macro_settle_pct"
lappend deck ".endc" ".end"
write_deck [file join $here leak.sp] $deck

# the drawn column's deck, where signoff supplies the extracted bitcol
set deck {
    "* leak_column: standby current of the extracted column with its own wdrv and sense stage"
    "* generated by benches/gen_leak.tcl: edit the script, not this deck"
    ""
    ".include ../build/netlist/wdrv.spice"
    ".include ../build/netlist/sense.spice"
    ""
    ".param vsup={vdd}"
    ".options method=gear klu"
}
foreach {name data d} $states {
    lappend deck {*}[slice $name $data $d]
}
lappend deck "" "* output loads, on a supply of their own" "vload vddl 0 {vsup}"
lappend deck "" ".control" "save [join [saved] { }]"
lappend deck "tran [expr {$settle_us / 200.0}]u ${settle_us}u"
lappend deck {*}[holding]
lappend deck {*}[counting]
lassign $states first
lappend deck "" "* the row takes the worst state"
lappend deck "let i_per_bit_na = i_${first}_na" "set worst = $first"
foreach {name data d} [lrange $states 3 end] {
    lappend deck "if i_${name}_na > i_per_bit_na" "  let i_per_bit_na = i_${name}_na" "  set worst = $name" "end"
}
lappend deck "echo worst data state: \$worst"
lappend deck "echo i_per_bit_na = \$&i_per_bit_na"
lappend deck ".endc" ".end"
write_deck [file join $here leak_column.sp] $deck
