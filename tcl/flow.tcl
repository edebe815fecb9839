# reports of the OpenROAD flow on the sequencer: routing, antenna and DRC violations, and the
# worst slack of a timing run

namespace eval osamar {}

proc osamar::read_text {path} {
  if {![file readable $path]} {
    error "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# the detailed router's report: a violation is a type line, its sources and its box
proc osamar::route_report {path} {
  set count 0
  set expect type
  foreach line [split [read_text $path] \n] {
    if {[string trim $line] eq ""} {
      continue
    }
    if {[regexp {^violation type: \S} $line]} {
      if {$expect ni {type more}} {
        error "$path: violation cut short before '$line'"
      }
      incr count
      set expect srcs
    } elseif {[regexp {^\s+srcs:} $line] && $expect eq "srcs"} {
      set expect bbox
    } elseif {[regexp {^\s+congestion information:} $line] && $expect eq "bbox"} {
    } elseif {[regexp {^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$} $line]
              && $expect eq "bbox"} {
      set expect more
    } else {
      error "$path: garbled line '$line'"
    }
  }
  if {$expect ni {type more}} {
    error "$path: the last violation is cut short"
  }
  return $count
}

# The route log gives the router's last count and the antenna check after it. An empty
# router report means no violation only where the log says so.
proc osamar::route_log {path} {
  set text [read_text $path]
  set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
  if {[llength $counts] == 0} {
    error "$path: no count of routing violations"
  }
  set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $text]
  set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $text]
  if {[llength $nets] == 0 || [llength $pins] == 0} {
    error "$path: no antenna check"
  }
  return [dict create route [lindex $counts end] antenna_nets [lindex $nets end] \
              antenna_pins [lindex $pins end]]
}

# KLayout's report database: items counted by rule; rules on density or coverage over a
# chip area are held apart, because a block has no fill of its own
proc osamar::drc_database {path} {
  set text [string trim [read_text $path]]
  if {![regexp {^<\?xml[^>]*>\s*<report-database>} $text] || ![string match *</report-database> $text]} {
    error "$path: not a whole report database"
  }
  set rules [dict create]
  foreach {- name description} [regexp -all -inline \
      {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
    dict set rules $name [regexp -nocase {density|coverage ratio} $description]
  }
  if {[dict size $rules] == 0} {
    error "$path: no rules"
  }
  set block [dict create]
  set chip [dict create]
  foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $text] {
    if {![regexp {<category>'?([^<']+)'?</category>} $item - name]} {
      error "$path: an item with no rule"
    }
    if {![dict exists $rules $name]} {
      error "$path: an item of the unknown rule '$name'"
    }
    if {[dict get $rules $name]} {
      dict incr chip $name
    } else {
      dict incr block $name
    }
  }
  if {[regexp -all {<item>} $text] != [regexp -all {</item>} $text]} {
    error "$path: an item cut short"
  }
  return [dict create block $block chip $chip]
}

proc osamar::count_items {counts} {
  set total 0
  dict for {name count} $counts {
    incr total $count
  }
  return $total
}

# worst setup and hold slack of one corner; the smaller is the corner's figure
proc osamar::sta_log {path} {
  set text [read_text $path]
  foreach pattern {unconstrained unclocked {no clock} {combinational loop}} {
    if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
      error "$path: '$line'"
    }
  }
  set slack [dict create]
  foreach kind {max min} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $text]
    if {[llength $found] != 2} {
      error "$path: [expr {[llength $found] / 2}] worst $kind slacks"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
      error "$path: garbled $kind slack '$value'"
    }
    dict set slack $kind $value
  }
  dict set slack worst [expr {min([dict get $slack max], [dict get $slack min])}]
  return $slack
}
