# figures printed as "name = value" in a log, and the smallest or largest of a set of them

namespace eval osamar {}

# every value printed under each name, in order
proc osamar::read_figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

# A name that is missing, printed twice or not a finite number fails, so a lost
# measure can never stand in for the worst case.
proc osamar::extreme {figures names which} {
    if {$which ni {smallest largest}} {
        error "'$which' is neither smallest nor largest"
    }
    if {[llength $names] == 0} {
        error "no figures to compare"
    }
    set best {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no value of $name was printed"
        }
        set values [dict get $figures $name]
        if {[llength $values] != 1} {
            error "$name was printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "garbled value of $name: $value"
        }
        if {$best eq ""
            || ($which eq "smallest" && $value < [dict get $best value])
            || ($which eq "largest" && $value > [dict get $best value])} {
            set best [dict create name $name value $value]
        }
    }
    return $best
}
