# run from the project root (make drawn):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc xschem/layout_bitcol.tcl

set rows 16
set columns 16
set height 2.62
set width 4.16
set axis 1.52
set out build/layout

# left half of the 6T core, mirrored about the axis
proc core_half {} {
  global height
  set shapes {}

  # pull-down and access strip
  lappend shapes {ndiff 0.11 0.71 1.52 0.91}
  foreach x {0.11 0.68} {
    lappend shapes [list ndiff $x 0.66 [expr {$x + 0.30}] 0.96]
    lappend shapes [list ndc [expr {$x + 0.07}] 0.73 [expr {$x + 0.23}] 0.89]
  }

  # pull-up strip
  lappend shapes {pdiff 0.36 1.74 1.52 2.14}
  lappend shapes {pdc 0.43 1.86 0.59 2.02}

  # access gate and the write wordline between the access gates
  lappend shapes {poly 0.48 0.35 0.61 1.09}
  lappend shapes {poly 0.48 0.22 1.52 0.35}

  # latch gate, 0.13 um over the pull-down and 0.6 um over the pull-up, with a pad for either link
  lappend shapes {poly 1.17 0.53 1.30 1.56}
  lappend shapes {poly 0.70 1.56 1.30 2.32}
  lappend shapes {poly 1.085 1.03 1.385 1.67}

  # storage node
  lappend shapes {m1 0.70 0.73 0.96 0.89}
  lappend shapes {m1 0.75 0.73 0.91 2.02}
  lappend shapes {m1 0.43 1.81 0.91 2.07}

  # bitline contact to its via
  lappend shapes {m1 0.13 0.73 0.39 0.89}
  lappend shapes {m1 0.18 0.335 0.34 0.89}
  lappend shapes {m1 0.18 0.335 1.115 0.545}
  lappend shapes {v1 0.87 0.34 1.07 0.54}
  lappend shapes [list m2 0.87 0 1.07 $height]

  # ground strap
  lappend shapes [list m2 0.40 -0.15 0.60 [expr {$height + 0.15}]]
  lappend shapes {m1 0.35 -0.11 0.65 0.11}
  lappend shapes {v1 0.40 -0.10 0.60 0.10}
  return $shapes
}

proc mirror_shapes {shapes} {
  global axis
  set mirrored {}
  foreach shape $shapes {
    lassign $shape type x1 y1 x2 y2
    lappend mirrored [list $type [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2]
  }
  return $mirrored
}

# bitcell shapes in um, origin on the VSS rail; split cuts QB's read branch off at QB's strap
proc bitcell_shapes {{split 0}} {
  global height width
  set top $height
  set half [core_half]
  set shapes [concat $half [mirror_shapes $half]]

  # substrate and well ties, shared with the neighbours on every side
  lappend shapes [list psd 0 -0.15 $width 0.15]
  foreach x {0.51 1.44 2.41 3.37} {
    lappend shapes [list psc $x -0.08 [expr {$x + 0.16}] 0.08]
  }
  lappend shapes [list nwell 0 1.35 2.99 [expr {$top + 0.39}]]
  lappend shapes [list nsd 0.31 [expr {$top - 0.15}] 2.73 [expr {$top + 0.15}]]
  foreach x {0.51 1.44 2.37} {
    lappend shapes [list nsc $x [expr {$top - 0.08}] [expr {$x + 0.16}] [expr {$top + 0.08}]]
  }

  # supply rails
  lappend shapes [list m1 0 -0.10 $width 0.10]
  lappend shapes [list m1 0 [expr {$top - 0.10}] $width [expr {$top + 0.10}]]

  # shared ground and supply contacts on the axis
  lappend shapes {ndiff 1.37 0.66 1.67 0.96}
  lappend shapes {ndc 1.44 0.73 1.60 0.89}
  lappend shapes {pdc 1.44 1.86 1.60 2.02}
  lappend shapes {m1 1.39 0.73 1.65 0.89}
  lappend shapes {m1 1.44 0.00 1.60 0.73}
  lappend shapes [list m1 1.44 1.81 1.60 $top]
  lappend shapes [list m2 1.42 -0.15 1.62 [expr {$top + 0.15}]]
  lappend shapes [list m1 1.37 [expr {$top - 0.11}] 1.67 [expr {$top + 0.11}]]
  lappend shapes [list v1 1.42 [expr {$top - 0.10}] 1.62 [expr {$top + 0.10}]]

  # The cross-coupling links must cross the axis, which no mirrored pair can do, so they sit
  # at two heights on identical pads. Q takes the upper one, QB the lower one on to the read stack.
  lappend shapes {pc 1.725 1.44 1.885 1.60}
  lappend shapes {m1 0.75 1.44 1.935 1.60}
  lappend shapes {pc 1.155 1.10 1.315 1.26}
  if {$split} {
    lappend shapes {m1 1.105 1.10 2.29 1.26}
    lappend shapes {m1 2.55 1.10 3.18 1.26}
  } else {
    lappend shapes {m1 1.105 1.10 3.18 1.26}
  }

  # read stack, upright beside the well
  lappend shapes {ndiff 3.35 0.66 3.55 2.01}
  lappend shapes {ndiff 3.30 0.66 3.60 0.96}
  lappend shapes {ndc 3.37 0.73 3.53 0.89}
  lappend shapes {ndiff 3.30 1.71 3.60 2.01}
  lappend shapes {ndc 3.37 1.78 3.53 1.94}
  lappend shapes {m1 3.32 0.73 3.58 0.89}
  lappend shapes {m1 3.37 0.00 3.53 0.73}
  lappend shapes {poly 2.90 1.03 3.73 1.16}
  lappend shapes {poly 2.90 1.03 3.20 1.33}
  lappend shapes {pc 2.97 1.10 3.13 1.26}
  lappend shapes {poly 3.17 1.51 4.04 1.64}
  lappend shapes {poly 3.74 1.425 4.04 1.725}
  lappend shapes {pc 3.81 1.495 3.97 1.655}

  # read bitline
  lappend shapes {m1 3.37 1.73 3.53 2.205}
  lappend shapes {m1 3.305 1.995 3.595 2.205}
  lappend shapes {v1 3.35 2.00 3.55 2.20}
  lappend shapes [list m2 3.35 0 3.55 $top]

  # wordlines
  lappend shapes {poly 1.52 0.22 4.01 0.35}
  lappend shapes {poly 3.71 0.22 4.01 0.52}
  lappend shapes {pc 3.78 0.29 3.94 0.45}
  lappend shapes {m1 3.73 0.29 3.99 0.45}
  lappend shapes {m1 3.73 0.28 4.07 0.56}
  lappend shapes {v1 3.79 0.285 3.99 0.485}
  lappend shapes {m2 3.79 0.24 4.02 0.87}
  lappend shapes {v2 3.79 0.62 3.99 0.82}
  lappend shapes [list m3 0 0.62 $width 0.82]
  lappend shapes {m1 3.76 1.495 4.02 1.655}
  lappend shapes {m1 3.765 1.17 4.055 1.655}
  lappend shapes {v1 3.81 1.175 4.01 1.375}
  lappend shapes {m2 3.81 1.13 4.01 1.89}
  lappend shapes {v2 3.81 1.64 4.01 1.84}
  lappend shapes [list m3 0 1.64 $width 1.84]

  return $shapes
}

# bitcell ports
set port_shapes {
  WWL m3 {0 0.62 0.30 0.82}
  RWL m3 {0 1.64 0.30 1.84}
  WBL m2 {0.87 1.2 1.07 1.4}
  WBLB m2 {1.97 1.2 2.17 1.4}
  RBL m2 {3.35 1.2 3.55 1.4}
}

proc um {value} {
  return "${value}um"
}

proc paint_rect {type x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $type
}

proc place_row {shapes offset mirrored types} {
  foreach shape $shapes {
    lassign $shape type x1 y1 x2 y2
    if {$type ni $types} continue
    if {$mirrored} {
      paint_rect $type $x1 [expr {$offset - $y2}] $x2 [expr {$offset - $y1}]
    } else {
      paint_rect $type $x1 [expr {$offset + $y1}] $x2 [expr {$offset + $y2}]
    }
  }
}

proc add_port {name layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name c $layer
  port make
}

# contacts go on after the layers they join, so that no later paint covers a cut
set paint_order {{nwell psd nsd ndiff pdiff} {poly} {psc nsc ndc pdc pc} {m1} {v1} {m2} {v2} {m3}}

# start from empty cells, because load would pick up a .mag left by an earlier run
file delete -force $out
file mkdir $out
cd $out
set shapes [bitcell_shapes]

# bitcell alone
load bitcell
foreach types $paint_order {
  place_row $shapes 0 0 $types
}
foreach {name layer rect} $port_shapes {
  add_port $name $layer {*}$rect
}
add_port Q metal1 1.00 1.44 1.20 1.60
add_port QB metal1 2.13 1.30 2.29 1.50
add_port VDD metal1 0 [expr {$height - 0.10}] 0.30 [expr {$height + 0.10}]
add_port VSS metal1 0 -0.10 0.30 0.10
save bitcell
gds write bitcell.gds

# column of 16, odd rows mirrored so that neighbours share rails, ties and straps
proc draw_column {name shapes} {
  global paint_order rows height
  load $name
  foreach types $paint_order {
    for {set r 0} {$r < $rows} {incr r} {
      if {$r % 2} {
        place_row $shapes [expr {($r + 1) * $height}] 1 $types
      } else {
        place_row $shapes [expr {$r * $height}] 0 $types
      }
    }
  }

  for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} {
      set base [expr {($r + 1) * $height}]
      add_port WWL$r metal3 0 [expr {$base - 0.82}] 0.30 [expr {$base - 0.62}]
      add_port RWL$r metal3 0 [expr {$base - 1.84}] 0.30 [expr {$base - 1.64}]
    } else {
      set base [expr {$r * $height}]
      add_port WWL$r metal3 0 [expr {$base + 0.62}] 0.30 [expr {$base + 0.82}]
      add_port RWL$r metal3 0 [expr {$base + 1.64}] 0.30 [expr {$base + 1.84}]
    }
  }
  add_port WBL metal2 0.87 1.2 1.07 1.4
  add_port WBLB metal2 1.97 1.2 2.17 1.4
  add_port RBL metal2 3.35 1.2 3.55 1.4
  add_port VDD metal2 1.42 1.2 1.62 1.4
  add_port VSS metal2 0.40 1.2 0.60 1.4
  save $name
  gds write $name.gds
}

draw_column bitcol $shapes

# The same column with every QB's read branch cut off at its strap, drawn only so that the
# extraction gives QB's wiring without the branch beside Q's.
draw_column bitcol_split [bitcell_shapes 1]

# columns 0 to 8 stepped, then mirrored in pairs, so that the array holds both kinds of junction
proc column_mirrored {c} {
  expr {$c > 8 && $c % 2}
}

load bitarray
for {set c 0} {$c < $columns} {incr c} {
  set x [expr {$c * $width}]
  if {[column_mirrored $c]} {
    box [um [expr {$x + $width}]] 0um [um [expr {$x + $width}]] 0um
    getcell bitcol h child 0 0
  } else {
    box [um $x] 0um [um $x] 0um
    getcell bitcol child 0 0
  }
  identify x$c
}

proc add_metal_port {name type layer x1 y1 x2 y2} {
  paint_rect $type $x1 $y1 $x2 $y2
  add_port $name $layer $x1 $y1 $x2 $y2
}

for {set r 0} {$r < $rows} {incr r} {
  if {$r % 2} {
    set base [expr {($r + 1) * $height}]
    add_metal_port WWL$r m3 metal3 0 [expr {$base - 0.82}] 0.30 [expr {$base - 0.62}]
    add_metal_port RWL$r m3 metal3 0 [expr {$base - 1.84}] 0.30 [expr {$base - 1.64}]
  } else {
    set base [expr {$r * $height}]
    add_metal_port WWL$r m3 metal3 0 [expr {$base + 0.62}] 0.30 [expr {$base + 0.82}]
    add_metal_port RWL$r m3 metal3 0 [expr {$base + 1.64}] 0.30 [expr {$base + 1.84}]
  }
}
foreach {name x1 x2} {WBL 0.87 1.07 WBLB 1.97 2.17 RBL 3.35 3.55} {
  for {set c 0} {$c < $columns} {incr c} {
    set x [expr {$c * $width}]
    if {[column_mirrored $c]} {
      add_metal_port $name$c m2 metal2 [expr {$x + $width - $x2}] 1.2 [expr {$x + $width - $x1}] 1.4
    } else {
      add_metal_port $name$c m2 metal2 [expr {$x + $x1}] 1.2 [expr {$x + $x2}] 1.4
    }
  }
}
add_metal_port VDD m2 metal2 1.42 1.2 1.62 1.4
add_metal_port VSS m2 metal2 0.40 1.2 0.60 1.4
save bitarray
gds write bitarray.gds

quit -noprompt
