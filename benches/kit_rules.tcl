# LU.b and the wide-line spacing as the specification states them, on the drawn array
set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set layout [file join $root build layout bitarray.gds]

# The array's extraction comes from the same layout, so its transistor count ties the
# figures to this run's array.
if {![info exists ::env(SIGNOFF_NETLIST)]} {
    puts stderr "kit_rules: SIGNOFF_NETLIST is not set; run under signoff"
    exit 1
}
set file [open $::env(SIGNOFF_NETLIST)]
set netlist [read $file]
close $file
if {![regexp -line {^\.subckt bitarray } $netlist]} {
    puts stderr "kit_rules: $::env(SIGNOFF_NETLIST) holds no subcircuit bitarray"
    exit 1
}
set devices [regexp -all -line -nocase {^x\S*\s.*\ssg13_lv_[np]mos\s} $netlist]
if {$devices == 0} {
    puts stderr "kit_rules: no transistors in $::env(SIGNOFF_NETLIST)"
    exit 1
}

if {[catch {exec $python [file join $root layout kit_rules.py] $layout bitarray 2>@1} output]} {
    puts stderr "kit_rules: $output"
    exit 1
}
puts $output
puts "transistors = $devices"
