proc rect {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

# a generated cell's origin is the centre of its bounding box, so labels read off the cell apply at (x, y)
proc device {inst gen x y args} {
  box 0 0 0 0
  magic::gencell sg13g2::$gen $inst {*}$args
  select clear
  select cell $inst
  lassign [select bbox] x1 y1 x2 y2
  box ${x1}um ${y1}um ${x2}um ${y2}um
  move to [expr {$x1 + $x - ($x1 + $x2) / 2.0}]um [expr {$y1 + $y - ($y1 + $y2) / 2.0}]um
  select clear
}

# via stack centred on (x, y), 0.4 um pads
proc stack {x y bottom top} {
  set metals {metal1 metal2 metal3 metal4 metal5}
  set vias {via1 via2 via3 via4}
  set first [lsearch $metals $bottom]
  set last [lsearch $metals $top]
  for {set i $first} {$i < $last} {incr i} {
    rect [lindex $metals $i] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals [expr {$i + 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $vias $i] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
}
