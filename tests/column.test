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

proc paths {map row} {
    lmap name {xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8} {lindex [dict get $map $row $name] 0}
}

# known answers
test column-flat {every device of the extracted column found, swapped ones included} -body {
    set map [osamar::column_map [read_case column_flat.spice]]
    list [paths $map 0] [paths $map 1]
} -result {{x8 x4 x5 x2 x11 x6 x14 x1} {x0 x10 x12 x13 x3 x15 x7 x9}}

test column-flat-types {types follow the devices} -body {
    set map [osamar::column_map [read_case column_flat.spice]]
    lmap name {xm1 xm2 xm3 xm8} {lindex [dict get $map 1 $name] 1}
} -result {pmos nmos pmos nmos}

test column-hierarchical {the schematic column keeps its instance paths} -body {
    set map [osamar::column_map [read_case column_hierarchical.spice]]
    list [paths $map 0] [paths $map 1]
} -result {{x0.xm1 x0.xm2 x0.xm3 x0.xm4 x0.xm5 x0.xm6 x0.xm7 x0.xm8} {x1.xm1 x1.xm2 x1.xm3 x1.xm4 x1.xm5 x1.xm6 x1.xm7 x1.xm8}}

test column-files {the netlists are read from files, the column from among other subcircuits} -body {
    set map [osamar::column_devices [list [file join $here cases column_hierarchical.spice]]]
    dict get $map 1 xm7
} -result {x1.xm7 nmos}

test column-swapped {drain and source swapped on every device of the schematic give the same map} -body {
    set text [read_case column_hierarchical.spice]
    set swapped [regsub -all -line {^(XM\d) (\S+) (\S+) (\S+) } $text {\1 \4 \3 \2 }]
    expr {$swapped ne $text && [osamar::column_map $swapped] eq [osamar::column_map $text]}
} -result 1

test column-same-alters {both columns give the same alters, apart from the device names} -body {
    set flat [osamar::weak_lines xdut.xcol15 [dict get [osamar::column_map [read_case column_flat.spice]] 1]]
    set hierarchical [osamar::weak_lines xdut.xcol15 [dict get [osamar::column_map [read_case column_hierarchical.spice]] 1]]
    list [lindex [split $flat \n] 0] [lindex [split $hierarchical \n] 0] \
        [expr {[regsub -all {xcol15\.\S+?\.nsg} $flat {} ] eq [regsub -all {xcol15\.\S+?\.nsg} $hierarchical {}]}]
} -result {{alter @n.xdut.xcol15.x10.nsg13_lv_nmos[delvto]=-0.0157} {alter @n.xdut.xcol15.x1.xm2.nsg13_lv_nmos[delvto]=-0.0157} 1}

test column-aging {the aged devices of a cell storing 0 are its xm3 and xm2} -body {
    osamar::aging xdut.xcol0 [dict get [osamar::column_map [read_case column_flat.spice]] 0] 0
} -result "alter @n.xdut.xcol0.x5.nsg13_lv_pmos\[delvto\]=0.03\nalter @n.xdut.xcol0.x4.nsg13_lv_nmos\[delvto\]=0.03\n"

# broken columns
test column-missing {a device that is not there fails} -body {
    osamar::column_map [regsub -line {^X12 .*$} [read_case column_flat.spice] {}]
} -returnCodes error -result {row 1: no xm3 (pmos, gate q1, between qb1 and vdd)}

test column-duplicated {a device found twice fails} -body {
    osamar::column_map "[string map {.ends {}} [read_case column_flat.spice]]X16 q0 qb0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends\n"
} -returnCodes error -result {row 0: xm2 found 2 times (x4, x16)}

test column-duplicated-access {a second write access device on one cell fails} -body {
    osamar::column_map "[string map {.ends {}} [read_case column_flat.spice]]X16 q0 WWL0 WBL VSS sg13_lv_nmos w=0.2u l=0.13u\n.ends\n"
} -returnCodes error -result {row 0: 2 devices with gate wwl0 on wbl, not 1}

test column-left-over {a device that belongs to no cell fails} -body {
    osamar::column_map "[string map {.ends {}} [read_case column_flat.spice]]X16 VDD VDD q0 VDD sg13_lv_pmos w=0.4u l=0.6u\n.ends\n"
} -returnCodes error -result {x16 (pmos) belongs to no cell}

test column-wrong-type {a pull-up extracted as an NMOS fails} -body {
    osamar::column_map [regsub -line {^(X8 q0 qb0 VDD VDD) sg13_lv_pmos} [read_case column_flat.spice] {\1 sg13_lv_nmos}]
} -returnCodes error -result {row 0: no xm1 (pmos, gate qb0, between q0 and vdd)}

test column-no-subckt {netlists without the column fail} -body {
    osamar::column_map [read_case column_flat.spice] othercol
} -returnCodes error -result {no subcircuit othercol in the netlists}

test column-no-file {a missing netlist fails} -body {
    osamar::column_devices [list [file join $here cases no_such_column.spice]]
} -returnCodes error -match glob -result {couldn't open*}

test column-garbled {a subcircuit without its end fails} -body {
    osamar::column_map [string map {.ends {}} [read_case column_flat.spice]]
} -returnCodes error -result {subcircuit bitcol has no .ends}

test column-short-mos {a MOS with three nodes fails} -body {
    osamar::column_map [regsub -line {^X8 q0 qb0 VDD VDD } [read_case column_flat.spice] {X8 q0 qb0 VDD }]
} -returnCodes error -result {x8: 3 nodes on a MOS, not 4}

test column-unknown-device {asking for a device that no cell has fails} -body {
    osamar::psp_name xdut.xcol0 [dict get [osamar::column_map [read_case column_flat.spice]] 0] xm9
} -returnCodes error -result {no device xm9 in the cell}

cleanupTests
