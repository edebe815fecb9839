# the eight devices of each cell of a column, found by connectivity

namespace eval osamar {
    # xm1 to xm8 of xschem/bitcell.sch: name, type, gate, drain and source (either order)
    variable bitcell_devices {
        xm1 pmos qb {q vdd}
        xm2 nmos qb {q vss}
        xm3 pmos q {qb vdd}
        xm4 nmos q {qb vss}
        xm5 nmos wwl {wbl q}
        xm6 nmos wwl {wblb qb}
        xm7 nmos qb {rs vss}
        xm8 nmos rwl {rbl rs}
    }
}

# a lone bitcell, named as in its schematic
proc osamar::bitcell_map {} {
    variable bitcell_devices
    set map [dict create]
    foreach {name type gate pair} $bitcell_devices {
        dict set map $name [list $name $type]
    }
    return $map
}

# SPICE text as statements: continuations joined, comments dropped, lower case
proc osamar::spice_statements {text} {
    set statements {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "continuation line before any statement: '$line'"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

# subcircuit name -> {ports {...} body {statement ...}}
proc osamar::spice_subckts {text} {
    set subckts [dict create]
    set current {}
    foreach statement [spice_statements $text] {
        set words [regexp -all -inline {\S+} $statement]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne {}} {
                    error "subcircuit [lindex $words 1] starts inside $current"
                }
                set current [lindex $words 1]
                set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
                dict set subckts $current [dict create ports $ports body {}]
            }
            .ends {
                if {$current eq {}} {
                    error ".ends outside a subcircuit"
                }
                set current {}
            }
            default {
                if {$current ne {}} {
                    dict with subckts $current {
                        lappend body $statement
                    }
                }
            }
        }
    }
    if {$current ne {}} {
        error "subcircuit $current has no .ends"
    }
    return $subckts
}

# every MOS of a subcircuit, flattened: {path type drain gate source} in the subcircuit's nets
proc osamar::flat_mos {subckts name {prefix {}} {nets {}}} {
    set devices {}
    foreach statement [dict get $subckts $name body] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $statement] *=*]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set instance [lindex $words 0]
        set model [lindex $words end]
        set nodes [lmap node [lrange $words 1 end-1] {
            expr {[dict exists $nets $node] ? [dict get $nets $node] : "$prefix$node"}
        }]
        if {[regexp {^sg13_(?:lv|hv)_(nmos|pmos)$} $model - type]} {
            if {[llength $nodes] != 4} {
                error "$prefix$instance: [llength $nodes] nodes on a MOS, not 4"
            }
            lassign $nodes drain gate source
            lappend devices [list $prefix$instance $type $drain $gate $source]
        } elseif {[dict exists $subckts $model]} {
            set ports [dict get $subckts $model ports]
            if {[llength $ports] != [llength $nodes]} {
                error "$prefix$instance: [llength $nodes] nodes on $model, which has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports node $nodes {
                dict set inner $port $node
            }
            lappend devices {*}[flat_mos $subckts $model $prefix$instance. $inner]
        }
    }
    return $devices
}

# row -> {xm1 {path type} ... xm8 {path type}}, from the column subcircuit of the netlists
proc osamar::column_devices {files {column bitcol}} {
    set text ""
    foreach file $files {
        set channel [open $file]
        append text [read $channel] \n
        close $channel
    }
    column_map $text $column
}

proc osamar::column_map {text {column bitcol}} {
    variable bitcell_devices
    set subckts [spice_subckts $text]
    if {![dict exists $subckts $column]} {
        error "no subcircuit $column in the netlists"
    }
    set devices [flat_mos $subckts $column]
    set rows [lsort -integer [lmap port [dict get $subckts $column ports] {
        if {![regexp {^wwl(\d+)$} $port - row]} continue
        set row
    }]]
    if {![llength $rows]} {
        error "$column has no WWL port"
    }
    set used [dict create]
    set map [dict create]
    foreach row $rows {
        # the cell's own nets, from its access devices and its read device
        set nets [dict create wwl wwl$row rwl rwl$row wbl wbl wblb wblb rbl rbl vdd vdd vss vss]
        foreach {gate line inner} [list wwl$row wbl q wwl$row wblb qb rwl$row rbl rs] {
            set found {}
            foreach device $devices {
                lassign $device path type drain device_gate source
                if {$type eq "nmos" && $device_gate eq $gate && $line in [list $drain $source]} {
                    lappend found [expr {$drain eq $line ? $source : $drain}]
                }
            }
            if {[llength $found] != 1} {
                error "row $row: [llength $found] devices with gate $gate on $line, not 1"
            }
            dict set nets $inner [lindex $found 0]
        }

        foreach {name type gate pair} $bitcell_devices {
            set want_gate [dict get $nets $gate]
            set want_pair [lsort [lmap net $pair {dict get $nets $net}]]
            set found {}
            foreach device $devices {
                lassign $device path device_type drain device_gate source
                if {$device_type eq $type && $device_gate eq $want_gate && [lsort [list $drain $source]] eq $want_pair} {
                    lappend found $path
                }
            }
            if {![llength $found]} {
                error "row $row: no $name ($type, gate $want_gate, between [join $want_pair { and }])"
            }
            if {[llength $found] > 1} {
                error "row $row: $name found [llength $found] times ([join $found {, }])"
            }
            set path [lindex $found 0]
            if {[dict exists $used $path]} {
                error "row $row: $path is already $name of row [dict get $used $path]"
            }
            dict set used $path $row
            dict set map $row $name [list $path $type]
        }
    }
    foreach device $devices {
        if {![dict exists $used [lindex $device 0]]} {
            error "[lindex $device 0] ([lindex $device 1]) belongs to no cell"
        }
    }
    return $map
}

# the PSP instance of one device, as alter and print name it
proc osamar::psp_name {prefix cell name} {
    if {![dict exists $cell $name]} {
        error "no device $name in the cell"
    }
    lassign [dict get $cell $name] path type
    return "@n.$prefix.$path.nsg13_lv_$type"
}
