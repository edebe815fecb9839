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

# aged devices of the macro
test aged-all-four {four devices at 30 mV pass, the write-weak cell's lines are not counted} -body {
    osamar::check_aged [read_case aging_macro.txt] macro {xdut\.xcol0\.x0|xdut\.xcol1\.x0}
} -result {}

test aged-one-missing {three of four read back fails} -body {
    set lines [lrange [split [read_case aging_macro.txt] \n] 1 end]
    osamar::check_aged [join $lines \n] macro {xdut\.xcol0\.x0|xdut\.xcol1\.x0}
} -returnCodes error -match glob -result {macro: 3 aged delvto values printed, not 4}

test aged-lost {a device back at 0 after a reset fails} -body {
    set text [string map {"xm4.nsg13_lv_nmos\[delvto\] = 3.0000000000e-02" "xm4.nsg13_lv_nmos\[delvto\] = 0.0000000000e+00"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro {xdut\.xcol0\.x0|xdut\.xcol1\.x0}
} -returnCodes error -match glob -result {*delvto = 0.0000000000e+00, not 0.03}

test aged-sign {a shift of -30 mV fails} -body {
    set text [string map {"xm3.nsg13_lv_pmos\[delvto\] = 3.0000000000e-02" "xm3.nsg13_lv_pmos\[delvto\] = -3.0000000000e-02"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro {xdut\.xcol0\.x0|xdut\.xcol1\.x0}
} -returnCodes error -match glob -result {*not 0.03}

test aged-garbled {a value that is not a number fails} -body {
    set text [string map {"xm2.nsg13_lv_nmos\[delvto\] = 3.0000000000e-02" "xm2.nsg13_lv_nmos\[delvto\] = nan"} [read_case aging_macro.txt]]
    osamar::check_aged $text macro {xdut\.xcol0\.x0|xdut\.xcol1\.x0}
} -returnCodes error -match glob -result {*delvto = nan*}

# write-weak cell
test weak-fresh {every shifted value read back as set} -body {
    osamar::check_weak [read_case weak_fresh.txt] xcol.x0
} -result {}

test weak-aged-adds {aged devices carry 30 mV on top of the shift, so the fresh log fails} -body {
    osamar::check_weak [read_case weak_fresh.txt] xcol.x0 {xm3 xm2}
} -returnCodes error -match glob -result {write-weak cell: xm2 delvto = -1.5700000000e-02, not 0.0143*}

test weak-aged {the aged values pass when aged} -body {
    set text [string map {"-1.5700000000e-02" "1.4300000000e-02" "-9.0000000000e-04" "2.9100000000e-02"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol.x0 {xm3 xm2}
} -result {}

test weak-sign {the access device's shift with its sign swapped fails} -body {
    set text [string map {"= 6.6900000000e-02" "= -6.6900000000e-02"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol.x0
} -returnCodes error -match glob -result {write-weak cell: xm6 delvto = -6.69*}

test weak-missing {a value that was never printed fails} -body {
    set text [join [lsearch -all -inline -not [split [read_case weak_fresh.txt] \n] *xm5*factuo*] \n]
    osamar::check_weak $text xcol.x0
} -returnCodes error -result {write-weak cell: xm5 factuo was not read back}

test weak-other-cell {the right values on another cell do not count} -body {
    osamar::check_weak [read_case weak_fresh.txt] xdut.xcol15.x15
} -returnCodes error -match glob -result {*was not read back}

test weak-garbled {a garbled value fails} -body {
    set text [string map {"= 9.9790000000e-01" "= 9.97.9e-01"} [read_case weak_fresh.txt]]
    osamar::check_weak $text xcol.x0
} -returnCodes error -match glob -result {write-weak cell: xm5 factuo = 9.97.9e-01*}

cleanupTests
