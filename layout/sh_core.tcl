source layout/draw.tcl
source layout/ota_sh.tcl
source layout/sh_network.tcl

# layer and rectangle of a port's label in its own cell
proc port_box {cell name} {
  load $cell -silent
  # findlabel searches the cell the box was last set in, so the box is set afresh after each load
  box 0 0 0 0
  findlabel $name
  lassign [box values] x1 y1 x2 y2
  if {$x2 <= $x1 || $y2 <= $y1} { error "$cell has no label $name" }
  select clear
  select area label
  set layer [setlabel layer]
  select clear
  return [list $layer $x1 $y1 $x2 $y2]
}

# metal4 over a pin's centre, through a via where the pin is on metal3; never a via onto a metal4 pin,
# whose cell may run metal3 of another net beneath it
proc landing {layer x1 y1 x2 y2} {
  set x [expr {($x1 + $x2) / 2.0}]
  set y [expr {($y1 + $y2) / 2.0}]
  switch $layer {
    metal3 {
      rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
      rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    metal4 {}
    default { error "a joint can't land on $layer" }
  }
  return [list $x $y]
}

# a net from a pin on the amplifier's top edge to one on the network's bottom edge, jogging on metal3 at height lane
proc joint {lower upper lane width} {
  lassign [landing {*}$lower] x1 y1
  lassign [landing {*}$upper] x2 y2
  set half [expr {$width / 2.0}]
  rect metal4 [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] [expr {$lane + $half}]
  rect metal4 [expr {$x2 - $half}] [expr {$lane - $half}] [expr {$x2 + $half}] $y2
  rect metal3 [expr {min($x1, $x2) - $half}] [expr {$lane - $half}] [expr {max($x1, $x2) + $half}] [expr {$lane + $half}]
  foreach x [list $x1 $x2] {
    rect via3 [expr {$x - 0.1}] [expr {$lane - 0.1}] [expr {$x + 0.1}] [expr {$lane + 0.1}]
  }
}

# port label of the core over a pin of one of its cells, on the pin's own layer
proc core_pin {name pin} {
  lassign $pin layer x1 y1 x2 y2
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
  label $name c $layer
  port make
}

proc lift {pin dy} {
  lassign $pin layer x1 y1 x2 y2
  return [list $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

# supplies, the network's rails down a strap beside the array to the amplifier's pins on its bottom edge
proc supply {name rail pin strap_x} {
  lassign $rail rail_layer rail_x1 rail_y1 rail_x2 rail_y2
  lassign $pin pin_layer pin_x1 pin_y1 pin_x2 pin_y2
  if {$rail_layer ne "metal1"} { error "the network's $name rail is on $rail_layer, not metal1" }
  set rail_y [expr {($rail_y1 + $rail_y2) / 2.0}]
  set pin_x [expr {($pin_x1 + $pin_x2) / 2.0}]
  set floor -3.0
  rect metal1 [expr {min($strap_x - 1.0, $rail_x1)}] $rail_y1 [expr {max($strap_x + 1.0, $rail_x2)}] $rail_y2
  stack $strap_x $rail_y metal1 metal4
  rect metal4 [expr {$strap_x - 1.0}] [expr {$floor - 1.0}] [expr {$strap_x + 1.0}] [expr {$rail_y + 0.2}]
  rect metal3 [expr {min($strap_x, $pin_x) - 1.0}] [expr {$floor - 1.0}] [expr {max($strap_x, $pin_x) + 1.0}] [expr {$floor + 1.0}]
  foreach x [list $strap_x $pin_x] {
    foreach dx {-0.5 0.5} {
      rect via3 [expr {$x + $dx - 0.1}] [expr {$floor - 0.1}] [expr {$x + $dx + 0.1}] [expr {$floor + 0.1}]
    }
  }
  rect metal4 [expr {$pin_x - 1.0}] [expr {$floor - 1.0}] [expr {$pin_x + 1.0}] [expr {$floor + 1.0}]
  rect metal4 [expr {$pin_x - 0.4}] [expr {$floor - 1.0}] [expr {$pin_x + 0.4}] $pin_y2
  landing $pin_layer $pin_x1 $pin_y1 $pin_x2 $pin_y2
  box [expr {$strap_x - 1.0}]um [expr {$floor - 1.0}]um [expr {$strap_x + 1.0}]um [expr {$floor + 1.0}]um
  label $name c metal4
  port make
}

# cells and their pins
set core_gap 6.0
load ota_sh -silent
select top cell
set amplifier_top [lindex [select bbox] 3]
load sh_network -silent
select top cell
set network_width [lindex [select bbox] 2]
set amplifier_pins {}
foreach name {vdda vss inp inn out vbp vcp vcn runb} { dict set amplifier_pins $name [port_box ota_sh $name] }
set network_pins {}
foreach name {vss vinp vinn vrefl out xm xp p1 p1e p2 p2e run vdda runb} { dict set network_pins $name [port_box sh_network $name] }

# placement, the network above the amplifier
load sh_core -silent
box 0 0 0 0
getcell ota_sh child 0 0 parent 0 0
set core_base [expr {$amplifier_top + $core_gap}]
getcell sh_network child 0 0 parent 0 ${core_base}um

# summing nodes and output across the gap, lanes counted up from the amplifier's top edge
foreach {amplifier network lane} {inn xm 1.2 inp xp 2.4 out out 4.8} {
  joint [dict get $amplifier_pins $amplifier] [lift [dict get $network_pins $network] $core_base] \
    [expr {$amplifier_top + $lane}] 0.5
}

# runb below the xm lane, since the xp riser stands right above the amplifier's runb pin
joint [dict get $amplifier_pins runb] [lift [dict get $network_pins runb] $core_base] [expr {$amplifier_top + 0.6}] 0.5

# supplies
supply vss [lift [dict get $network_pins vss] $core_base] [dict get $amplifier_pins vss] -2.0
supply vdda [lift [dict get $network_pins vdda] $core_base] [dict get $amplifier_pins vdda] [expr {$network_width + 2.0}]

# A vss lane between the out lane and the xp lane. Without it they ran 22 um side by side and coupled
# 2.5 fF from out to xp, which feeds the output back positively through the dark island.
set shield [expr {$amplifier_top + 3.6}]
set shield_end 1.0
foreach pin [list [dict get $amplifier_pins out] [dict get $network_pins out]] {
  set shield_end [expr {max($shield_end, [lindex $pin 3] + 1.0)}]
}
rect metal3 -2.5 [expr {$shield - 0.25}] $shield_end [expr {$shield + 0.25}]
rect via3 -2.1 [expr {$shield - 0.1}] -1.9 [expr {$shield + 0.1}]

# ports of the core
foreach name {vbp vcp vcn out} { core_pin $name [dict get $amplifier_pins $name] }
foreach name {vinp vinn vrefl p1 p1e p2 p2e run} { core_pin $name [lift [dict get $network_pins $name] $core_base] }

# each drawn cell to its own file
select top cell
gds write build/gds/sh_core.gds
load ota_sh -silent
gds write build/gds/ota_sh.gds
load sh_network -silent
gds write build/gds/sh_network.gds
quit -noprompt
