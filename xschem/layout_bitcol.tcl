# run from the project root (make drawn):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc xschem/layout_bitcol.tcl

set rows 16
set height 2.62
set width 5.10
set out build/layout

# bitcell shapes in um, origin on the VSS rail; the odd rows of the column are mirrored about y
proc bitcell_shapes {} {
  global height width
  set top $height
  set shapes {}

  # substrate and well ties, shared with the mirrored neighbours
  lappend shapes {psd 0.45 -0.15 4.90 0.15}
  foreach x {1.00 1.93 2.90 4.00} {
    lappend shapes [list psc $x -0.08 [expr {$x + 0.16}] 0.08]
  }
  lappend shapes [list nwell 0.54 1.35 3.48 [expr {$top + 0.39}]]
  lappend shapes [list nsd 0.80 [expr {$top - 0.15}] 3.22 [expr {$top + 0.15}]]
  foreach x {1.00 1.93 2.86} {
    lappend shapes [list nsc $x [expr {$top - 0.08}] [expr {$x + 0.16}] [expr {$top + 0.08}]]
  }

  # supply rails
  lappend shapes [list m1 0 -0.10 $width 0.10]
  lappend shapes [list m1 0 [expr {$top - 0.10}] $width [expr {$top + 0.10}]]

  # pull-downs and access devices, mirrored about x = 2.01
  lappend shapes {ndiff 0.60 0.71 3.42 0.91}
  foreach x {0.60 1.17 1.86 2.55 3.12} {
    lappend shapes [list ndiff $x 0.66 [expr {$x + 0.30}] 0.96]
    lappend shapes [list ndc [expr {$x + 0.07}] 0.73 [expr {$x + 0.23}] 0.89]
  }

  # read stack
  lappend shapes {ndiff 3.63 0.71 5.00 0.91}
  foreach x {3.63 4.70} {
    lappend shapes [list ndiff $x 0.66 [expr {$x + 0.30}] 0.96]
    lappend shapes [list ndc [expr {$x + 0.07}] 0.73 [expr {$x + 0.23}] 0.89]
  }

  # pull-ups
  lappend shapes {pdiff 0.85 1.74 3.17 2.14}
  foreach x {0.92 1.93 2.94} {
    lappend shapes [list pdc $x 1.86 [expr {$x + 0.16}] 2.02]
  }

  # write wordline poly and its contact
  lappend shapes {poly 0.10 0.22 3.05 0.35}
  lappend shapes {poly 0.10 0.22 0.40 0.52}
  lappend shapes {pc 0.17 0.29 0.33 0.45}
  lappend shapes {poly 0.97 0.35 1.10 1.09}
  lappend shapes {poly 2.92 0.35 3.05 1.09}

  # latch gates: 0.13 um over the pull-downs, 0.6 um over the pull-ups
  lappend shapes {poly 1.66 0.53 1.79 1.56}
  lappend shapes {poly 1.19 1.56 1.79 2.32}
  lappend shapes {poly 1.575 1.03 1.875 1.33}
  lappend shapes {pc 1.645 1.10 1.805 1.26}
  lappend shapes {poly 2.23 0.53 2.36 1.56}
  lappend shapes {poly 2.23 1.56 2.83 2.32}
  lappend shapes {poly 2.145 1.37 2.445 1.67}
  lappend shapes {pc 2.215 1.44 2.375 1.60}

  # read stack gates
  lappend shapes {poly 4.00 0.53 4.13 1.10}
  lappend shapes {poly 3.915 1.03 4.215 1.33}
  lappend shapes {pc 3.985 1.10 4.145 1.26}
  lappend shapes {poly 4.50 0.53 4.63 1.43}
  lappend shapes {poly 4.415 1.43 4.715 1.73}
  lappend shapes {pc 4.485 1.50 4.645 1.66}

  # Q
  lappend shapes {m1 1.24 0.68 1.40 2.02}
  lappend shapes {m1 1.24 1.44 2.425 1.60}
  lappend shapes {m1 0.92 1.81 1.40 2.07}

  # QB, on to the read stack gate
  lappend shapes {m1 2.57 0.73 2.83 0.89}
  lappend shapes {m1 2.62 0.73 2.78 2.02}
  lappend shapes {m1 2.62 1.81 3.10 2.07}
  lappend shapes {m1 1.595 1.10 4.195 1.26}

  # ground and supply contacts
  lappend shapes {m1 1.88 0.73 2.14 0.89}
  lappend shapes {m1 1.93 0 2.09 0.73}
  lappend shapes {m1 3.65 0.73 3.91 0.89}
  lappend shapes {m1 3.70 0 3.86 0.73}
  lappend shapes [list m1 1.93 1.81 2.09 $top]

  # bitline contacts down to their vias
  lappend shapes {m1 0.67 0.335 0.83 0.94}
  lappend shapes {m1 0.605 0.335 0.895 0.545}
  lappend shapes {v1 0.65 0.34 0.85 0.54}
  lappend shapes {m1 3.14 0.73 3.40 0.89}
  lappend shapes {m1 3.19 0.335 3.35 0.73}
  lappend shapes {m1 2.655 0.335 3.35 0.545}
  lappend shapes {v1 2.70 0.34 2.90 0.54}
  lappend shapes {m1 4.77 0.335 4.93 0.94}
  lappend shapes {m1 4.705 0.335 4.995 0.545}
  lappend shapes {v1 4.75 0.34 4.95 0.54}

  # bitlines, evenly spaced
  lappend shapes [list m2 0.65 0 0.85 $top]
  lappend shapes [list m2 2.70 0 2.90 $top]
  lappend shapes [list m2 4.75 0 4.95 $top]

  # wordlines
  lappend shapes {m1 0.12 0.29 0.38 0.45}
  lappend shapes {m1 0.145 0.29 0.355 0.845}
  lappend shapes {v1 0.15 0.60 0.35 0.80}
  lappend shapes {m2 0.15 0.55 0.35 1.30}
  lappend shapes {v2 0.15 1.05 0.35 1.25}
  lappend shapes [list m3 0 1.05 $width 1.25]
  lappend shapes {m1 4.435 1.50 4.695 1.66}
  lappend shapes {m1 4.155 1.475 4.695 1.685}
  lappend shapes {v1 4.20 1.48 4.40 1.68}
  lappend shapes {m2 4.20 1.18 4.40 1.95}
  lappend shapes {v2 4.20 1.70 4.40 1.90}
  lappend shapes [list m3 0 1.70 $width 1.90]

  return $shapes
}

# bitcell ports
set port_shapes {
  WWL m3 {0 1.05 0.30 1.25}
  RWL m3 {0 1.70 0.30 1.90}
  WBL m2 {0.65 1.2 0.85 1.4}
  WBLB m2 {2.70 1.2 2.90 1.4}
  RBL m2 {4.75 1.2 4.95 1.4}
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
add_port Q metal1 1.50 1.44 1.70 1.60
add_port QB metal1 2.62 1.30 2.78 1.50
add_port VDD metal1 0 [expr {$height - 0.10}] 0.30 [expr {$height + 0.10}]
add_port VSS metal1 0 -0.10 0.30 0.10
save bitcell
gds write bitcell.gds

# column of 16, odd rows mirrored so that neighbours share rails, ties and bitline vias
load bitcol
foreach types $paint_order {
  for {set r 0} {$r < $rows} {incr r} {
    if {$r % 2} {
      place_row $shapes [expr {($r + 1) * $height}] 1 $types
    } else {
      place_row $shapes [expr {$r * $height}] 0 $types
    }
  }
}

# supply straps at the column edges join the rails
set column_top [expr {$rows * $height}]
paint_rect m2 -0.50 -0.15 -0.20 [expr {$column_top + 0.15}]
paint_rect m2 5.30 [expr {$height - 0.15}] 5.60 [expr {$column_top - $height + 0.15}]
for {set r 0} {$r <= $rows} {incr r 2} {
  set y [expr {$r * $height}]
  paint_rect m1 -0.50 [expr {$y - 0.15}] -0.20 [expr {$y + 0.15}]
  paint_rect m1 -0.50 [expr {$y - 0.10}] 0 [expr {$y + 0.10}]
  paint_rect v1 -0.45 [expr {$y - 0.10}] -0.25 [expr {$y + 0.10}]
}
for {set r 1} {$r < $rows} {incr r 2} {
  set y [expr {$r * $height}]
  paint_rect m1 $width [expr {$y - 0.10}] 5.60 [expr {$y + 0.10}]
  paint_rect m1 5.30 [expr {$y - 0.15}] 5.60 [expr {$y + 0.15}]
  paint_rect v1 5.35 [expr {$y - 0.10}] 5.55 [expr {$y + 0.10}]
}

# ports
for {set r 0} {$r < $rows} {incr r} {
  if {$r % 2} {
    set base [expr {($r + 1) * $height}]
    add_port WWL$r metal3 0 [expr {$base - 1.25}] 0.30 [expr {$base - 1.05}]
    add_port RWL$r metal3 0 [expr {$base - 1.90}] 0.30 [expr {$base - 1.70}]
  } else {
    set base [expr {$r * $height}]
    add_port WWL$r metal3 0 [expr {$base + 1.05}] 0.30 [expr {$base + 1.25}]
    add_port RWL$r metal3 0 [expr {$base + 1.70}] 0.30 [expr {$base + 1.90}]
  }
}
add_port WBL metal2 0.65 1.2 0.85 1.4
add_port WBLB metal2 2.70 1.2 2.90 1.4
add_port RBL metal2 4.75 1.2 4.95 1.4
add_port VDD metal2 5.30 3.0 5.60 3.3
add_port VSS metal2 -0.50 1.0 -0.20 1.3
save bitcol
gds write bitcol.gds

quit -noprompt
