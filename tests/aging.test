package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl sequence.tcl]

proc read_case {name} {
    set file [open [file join $::here cases $name]]
    set text [read $file]
    close $file
    return $text
}

set macro_names [list @n.xdut.xcol0.x0.xm3.nsg13_lv_pmos @n.xdut.xcol0.x0.xm2.nsg13_lv_nmos \
                     @n.xdut.xcol1.x0.xm1.nsg13_lv_pmos @n.xdut.xcol1.x0.xm4.nsg13_lv_nmos]
set cell0 [dict get [osamar::column_map [read_case column_hierarchical.spice]] 0]

# aged devices of the macro
test aged-names {the names read back are row 0 of columns 0 and 1, for the column's own map} -body {
    osamar::aged_names [osamar::column_map [read_case column_hierarchical.spice]]
} -result $macro_names

test aged-names-flat {the extracted column names its devices by number} -body {
    osamar::aged_names [osamar::column_map [read_case column_flat.spice]]
} -result {@n.xdut.xcol0.x5.nsg13_lv_pmos @n.xdut.xcol0.x4.nsg13_lv_nmos @n.xdut.xcol1.x8.nsg13_lv_pmos @n.xdut.xcol1.x2.nsg13_lv_nmos}

test aged-all-four {four devices at 30 mV pass, the write-weak cell's lines are not counted} -body {
    osamar::check_aged [read_case aging_macro.txt] macro $macro_names
} -result {}

test aged-one-missing {three of four read back fails} -body {
    set lines [lrange [split [read_case aging_macro.txt] \n] 1 end]
    osamar::check_aged [join $lines \n] macro $macro_names
} -returnCodes error -result {macro: @n.xdut.xcol0.x0.xm3.nsg13_lv_pmos[delvto] printed 0 times, not once}

test aged-lost {a device back at 0 after a reset fails} -body {
    set text [string map {"xm4.nsg13_lv_nmos\[delvto\] = 3.0000000000e-02" "xm4.nsg13_lv_nmos\[delvto\] = 0.0000000000e+00"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro $macro_names
} -returnCodes error -match glob -result {*delvto = 0.0000000000e+00, not 0.03}

test aged-sign {a shift of -30 mV fails} -body {
    set text [string map {"xm3.nsg13_lv_pmos\[delvto\] = 3.0000000000e-02" "xm3.nsg13_lv_pmos\[delvto\] = -3.0000000000e-02"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro $macro_names
} -returnCodes error -match glob -result {*not 0.03}

test aged-garbled {a value that is not a number fails} -body {
    set text [string map {"xm2.nsg13_lv_nmos\[delvto\] = 3.0000000000e-02" "xm2.nsg13_lv_nmos\[delvto\] = nan"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro $macro_names
} -returnCodes error -match glob -result {*delvto = nan*}

test aged-twice {a device read back twice fails, since one of the reads may predate a reset} -body {
    set text "[read_case aging_macro.txt]\n@n.xdut.xcol1.x0.xm1.nsg13_lv_pmos\[delvto\] = 3.0000000000e-02"
    osamar::check_aged $text macro $macro_names
} -returnCodes error -result {macro: @n.xdut.xcol1.x0.xm1.nsg13_lv_pmos[delvto] printed 2 times, not once}

test aged-other-device {the right value on a device that was not asked for does not count} -body {
    osamar::check_aged [read_case aging_macro.txt] macro [lreplace $macro_names 0 0 @n.xdut.xcol0.x84.nsg13_lv_pmos]
} -returnCodes error -result {macro: @n.xdut.xcol0.x84.nsg13_lv_pmos[delvto] printed 0 times, not once}

test aged-none {an empty list of devices fails} -body {
    osamar::check_aged [read_case aging_macro.txt] macro {}
} -returnCodes error -result {macro: no aged device to check}

# write-weak cell
test weak-fresh {every shifted value read back as set} -body {
    osamar::check_weak [read_case weak_fresh.txt] xcol $cell0
} -result {}

test weak-aged-adds {aged devices carry 30 mV on top of the shift, so the fresh log fails} -body {
    osamar::check_weak [read_case weak_fresh.txt] xcol $cell0 {xm3 xm2}
} -returnCodes error -match glob -result {write-weak cell: xm2 delvto = -1.5700000000e-02, not 0.0143*}

test weak-aged {the aged values pass when aged} -body {
    set text [string map {"-1.5700000000e-02" "1.4300000000e-02" "-9.0000000000e-04" "2.9100000000e-02"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol $cell0 {xm3 xm2}
} -result {}

test weak-sign {the access device's shift with its sign swapped fails} -body {
    set text [string map {"= 6.6900000000e-02" "= -6.6900000000e-02"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol $cell0
} -returnCodes error -match glob -result {write-weak cell: xm6 delvto = -6.69*}

test weak-missing {a value that was never printed fails} -body {
    set text [join [lsearch -all -inline -not [split [read_case weak_fresh.txt] \n] *xm5*factuo*] \n]
    osamar::check_weak $text xcol $cell0
} -returnCodes error -result {write-weak cell: xm5 factuo was not read back}

test weak-other-cell {the right values on another cell do not count} -body {
    osamar::check_weak [read_case weak_fresh.txt] xdut.xcol15 $cell0
} -returnCodes error -match glob -result {*was not read back}

test weak-garbled {a garbled value fails} -body {
    set text [string map {"= 9.9790000000e-01" "= 9.97.9e-01"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol $cell0
} -returnCodes error -match glob -result {write-weak cell: xm5 factuo = 9.97.9e-01*}

test weak-flat-map {a log of the schematic column does not pass for the extracted one} -body {
    osamar::check_weak [read_case weak_fresh.txt] xcol [dict get [osamar::column_map [read_case column_flat.spice]] 0]
} -returnCodes error -result {write-weak cell: xm2 delvto was not read back}

test weak-lines-read-back {the alter lines print exactly the names that the check reads} -body {
    set lines [osamar::weak_lines xcol $cell0 {xm2}]
    set log [join [lmap line [split $lines \n] {
        if {![regexp {^alter (\S+)=(\S+)$} $line - name value]} continue
        format "%s = %.10e" $name $value
    }] \n]
    osamar::check_weak $log xcol $cell0 {xm2}
} -result {}

cleanupTests
