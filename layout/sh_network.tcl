proc network_column {c} {
  return [expr {6.2 + $c * 9.6}]
}

# wider middle channel: bh runs in it above the xp drop from Cfd
proc network_row {r} {
  return [lindex {71.6 58.9 46.2 30.7 18.0 5.3} $r]
}

proc network_channel_y {r} {
  return [expr {([network_row $r] + [network_row [expr {$r + 1}]]) / 2.0}]
}

# the top plate contact of a unit reaches 3.855 um from its centre, off the 10 nm grid
proc network_plate_edge {r side} {
  return [expr {[network_row $r] + $side * 3.855}]
}

proc network_via5 {x y} {
  rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# single cut between two layers, 0.2 um drawn; Magic writes the 0.19 um cut
proc network_cut {via x y} {
  rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tie a dummy's top plate to its own bottom plate on the side facing dir
proc network_tie {x y dir} {
  switch $dir {
    up    { set dx 0; set dy 1 }
    down  { set dx 0; set dy -1 }
    left  { set dx -1; set dy 0 }
    right { set dx 1; set dy 0 }
  }
  # the cut stays 0.36 um outside the MIM edge, so MIM.d does not apply
  set cx [expr {$x + $dx * 4.625}]
  set cy [expr {$y + $dy * 4.625}]
  set ex [expr {$x + $dx * 4.935}]
  set ey [expr {$y + $dy * 4.935}]
  set ix [expr {$x + $dx * 4.3}]
  set iy [expr {$y + $dy * 4.3}]
  if {$dx == 0} {
    rect metal5 [expr {$x - 0.41}] [expr {min($iy, $ey)}] [expr {$x + 0.41}] [expr {max($iy, $ey)}]
    set ty1 [expr {$y + $dy * 3.7}]
    set ty2 [expr {$y + $dy * 5.255}]
    rect metal6 [expr {$x - 0.82}] [expr {min($ty1, $ty2)}] [expr {$x + 0.82}] [expr {max($ty1, $ty2)}]
  } else {
    rect metal5 [expr {min($ix, $ex)}] [expr {$y - 0.41}] [expr {max($ix, $ex)}] [expr {$y + 0.41}]
    set tx1 [expr {$x + $dx * 3.7}]
    set tx2 [expr {$x + $dx * 5.255}]
    rect metal6 [expr {min($tx1, $tx2)}] [expr {$y - 0.82}] [expr {max($tx1, $tx2)}] [expr {$y + 0.82}]
  }
  rect via5 [expr {$cx - 0.31}] [expr {$cy - 0.31}] [expr {$cx + 0.31}] [expr {$cy + 0.31}]
}

# top plate wire dropped to metal4; the via4 sits 0.8 um below the TopVia1
proc network_drop {x y} {
  rect metal5 [expr {$x - 0.31}] [expr {$y - 1.0}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  stack $x [expr {$y - 0.8}] metal4 metal5
  network_via5 $x $y
}

proc network_vertical {layer x y1 y2} {
  rect $layer [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

proc network_horizontal {layer y x1 x2} {
  rect $layer $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal4 from a device terminal at (x, y) to a lane at height lane, and along the lane to from
proc network_lane {x y lane from} {
  stack $x $y metal2 metal4
  network_vertical metal4 $x [expr {min($y, $lane) - 0.2}] [expr {max($y, $lane) + 0.2}]
  network_horizontal metal4 $lane [expr {min($x, $from) - 0.2}] [expr {max($x, $from) + 0.2}]
}

# bottom plate joins on metal5
proc network_join_x {r c} {
  set y [network_row $r]
  rect metal5 [expr {[network_column $c] + 4.5}] [expr {$y - 4.655}] [expr {[network_column [expr {$c + 1}]] - 4.5}] [expr {$y + 4.655}]
}

proc network_join_y {r c} {
  set x [network_column $c]
  rect metal5 [expr {$x - 4.655}] [expr {[network_row [expr {$r + 1}]] + 4.5}] [expr {$x + 4.655}] [expr {[network_row $r] - 4.5}]
}

# top plate wires on topmetal1
proc network_channel {r x1 x2 {y ""}} {
  if {$y eq ""} { set y [network_channel_y $r] }
  rect metal6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
}

proc network_stub {r c channel {yc ""}} {
  set x [network_column $c]
  set y [network_row $r]
  if {$yc eq ""} { set yc [network_channel_y $channel] }
  if {$yc > $y} { set y1 [expr {$y + 3.0}] } else { set y1 [expr {$y - 3.0}] }
  rect metal6 [expr {$x - 0.82}] [expr {min($y1, $yc)}] [expr {$x + 0.82}] [expr {max($y1, $yc)}]
}

# topmetal2 lands straight on a unit's top plate, which needs no topmetal1 of its own outside the plate
proc network_via6 {x y} {
  rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# topmetal1 joining two neighbouring units of one net across the gap between them
proc network_bridge {r1 c1 r2 c2 {x ""} {y ""}} {
  if {$r1 == $r2} {
    if {$y eq ""} { set y [network_row $r1] }
    set x1 [expr {[network_column $c1] + 3.4}]
    set x2 [expr {[network_column $c2] - 3.4}]
    rect metal6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
  } else {
    if {$x eq ""} { set x [network_column $c1] }
    set y1 [expr {[network_row $r1] - 3.4}]
    set y2 [expr {[network_row $r2] + 3.4}]
    rect metal6 [expr {$x - 0.82}] $y2 [expr {$x + 0.82}] $y1
  }
}

# a top plate dropped to metal2 just outside the plate, towards dir (1 up, -1 down); the via4
# sits dx beside the TopVia1, since Magic can't stack the two, and both keep clear of the MIM
proc network_port {r x dir dx} {
  set edge [network_plate_edge $r $dir]
  set y [expr {round(($edge + $dir * 1.455) * 100.0) / 100.0}]
  set inner [expr {$edge - $dir * 0.5}]
  set outer [expr {$y + $dir * 0.82}]
  rect metal6 [expr {$x - 0.82}] [expr {min($inner, $outer)}] [expr {$x + 0.82}] [expr {max($inner, $outer)}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  set x4 [expr {$x + $dx}]
  rect metal5 [expr {min($x - 0.31, $x4 - 0.2)}] [expr {$y - 0.31}] [expr {max($x + 0.31, $x4 + 0.2)}] [expr {$y + 0.31}]
  stack $x4 $y metal2 metal5
  return [list $x4 $y]
}

proc network_descend {x y ty} {
  rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
  network_cut via2 $x $ty
}

proc network_rise {x y cy} {
  rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$cy + 0.15}]
  network_cut via1 $x $cy
}

# the lower gate contact's metal2 stub is below Metal2 minimum area, so it is lengthened downwards
proc network_lower_gate {x y} {
  rect metal2 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# a device under 0.6 um has no room for gate and drain vias inside a guard ring; returns the height of its gate via
proc network_small {name w x y} {
  device $name sg13_lv_nmos $x $y w $w l 0.13 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
  foreach side {-1 1} {
    set sx [expr {$x + $side * 0.255}]
    set inner [expr {$x + $side * 0.095}]
    set outer [expr {$x + $side * 0.555}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.105}] [expr {max($inner, $outer)}] [expr {$y + 0.105}]
    network_cut via1 $sx $y
  }
  # gate contacts sit 0.14 um beyond the channel
  set gate [expr {$w / 2.0 + 0.14}]
  rect metal1 [expr {$x - 0.15}] [expr {$y + $gate}] [expr {$x + 0.15}] [expr {$y + $gate + 0.96}]
  # the unused lower gate contact alone is under Metal1 minimum area
  rect metal1 [expr {$x - 0.15}] [expr {$y - $gate - 0.46}] [expr {$x + 0.15}] [expr {$y - $gate}]
  set via_y [expr {$y + $gate + 0.81}]
  network_cut via1 $x $via_y
  return $via_y
}

# a PMOS ring is its n-well tie, taken up to the vdda rail beside the device on the side given
proc network_well_tie {x y side rail_y rail_top} {
  set inner [expr {$x + $side * 0.8}]
  set outer [expr {$x + $side * 1.25}]
  rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.15}] [expr {max($inner, $outer)}] [expr {$y + 0.15}]
  set riser_x [expr {$x + $side * 1.05}]
  network_cut via1 $riser_x $y
  rect metal2 [expr {$riser_x - 0.1}] [expr {$y - 0.15}] [expr {$riser_x + 0.1}] [expr {$rail_top - 0.1}]
  network_cut via1 $riser_x $rail_y
}

proc network_draw {} {
  load sh_network -silent

  set column_x {}
  for {set c 0} {$c < 6} {incr c} { lappend column_x [network_column $c] }
  set row_y {}
  for {set r 0} {$r < 6} {incr r} { lappend row_y [network_row $r] }
  set left_drop 0.91
  set width 60.4

  # capacitor array
  set pattern {
    {S D D S}
    {H F X H}
    {H X G H}
    {S D D S}
  }
  array set unit_name {S xcs D xcd H xch}
  array set unit_count {S 0 D 0 H 0 dummy 0 load 0}
  for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
      set x [lindex $column_x $c]
      set y [lindex $row_y $r]
      if {$r == 0 || $r == 5 || $c == 0 || $c == 5} {
        set kind R
      } else {
        set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
      }
      switch $kind {
        F { set inst xcf }
        G { set inst xcfd }
        R - X { set inst xdummy[incr unit_count(dummy)] }
        default { set inst $unit_name($kind)[incr unit_count($kind)] }
      }
      device $inst cap_cmim $x $y w 8.11 l 8.11
      if {$kind eq "R"} {
        if {$r == 0} {
          network_tie $x $y up
        } elseif {$r == 5} {
          network_tie $x $y down
        } elseif {$c == 0} {
          network_tie $x $y left
        } else {
          network_tie $x $y right
        }
      }
    }
  }

  # inner dummies tie off beside the xp wiring
  network_tie 37.5 [lindex $row_y 2] up
  network_tie [lindex $column_x 2] [lindex $row_y 3] up

  for {set c 0} {$c < 5} {incr c} {
    network_join_x 0 $c
    network_join_x 5 $c
  }
  for {set r 0} {$r < 5} {incr r} {
    network_join_y $r 0
    network_join_y $r 5
  }
  network_join_x 1 2
  network_join_x 4 2
  network_join_y 2 1
  network_join_y 2 4

  # bh in the middle channel, raised to leave room for the xp drop from Cfd below it
  set bh_y 39.5
  set left_end [expr {$left_drop - 0.82}]
  set inner_right [expr {[lindex $column_x 4] + 0.82}]
  network_channel 2 $left_end $inner_right $bh_y
  foreach c {1 4} {
    network_stub 2 $c 2 $bh_y
    network_stub 3 $c 2 $bh_y
  }

  # xm on topmetal2: a strap along each of rows 1 and 4, on the sides facing each other,
  # and a spine over Cf joining them
  set spine_x 25.02
  set strap_left 18.65
  set strap_right 41.75
  set upper_y 56.05
  set lower_y 20.85
  network_via6 $strap_left $upper_y
  network_via6 $strap_right $upper_y
  network_via6 $spine_x [lindex $row_y 2]
  network_via6 $strap_left $lower_y
  network_via6 $strap_right $lower_y
  foreach y [list $upper_y $lower_y] {
    rect metal7 [expr {$strap_left - 1.0}] [expr {$y - 1.0}] [expr {$strap_right + 1.0}] [expr {$y + 1.0}]
  }
  rect metal7 [expr {$spine_x - 1.0}] [expr {$lower_y - 1.0}] [expr {$spine_x + 1.0}] [expr {$upper_y + 1.0}]

  # xm up to its switches from the upper left Cs; it steps across below the bh descender
  # and rises midway between the two switches
  array set joint_y {xm 81.3 xp 81.5}
  set xm_switch_x 24.36
  set step_y 73.0
  lassign [network_port 1 18.83 1 0.72] x4 y4
  rect metal2 [expr {$x4 - 0.1}] $y4 [expr {$x4 + 0.1}] [expr {$step_y + 0.1}]
  rect metal2 [expr {$x4 - 0.1}] [expr {$step_y - 0.1}] [expr {$xm_switch_x + 0.1}] [expr {$step_y + 0.1}]
  rect metal2 [expr {$xm_switch_x - 0.1}] [expr {$step_y - 0.1}] [expr {$xm_switch_x + 0.1}] $joint_y(xm)

  # xm down to its pin beside the array's bottom left corner
  set xm_x 3.2
  lassign [network_port 4 12.8 -1 -0.72] port_x port_y
  rect metal2 [expr {$port_x - 0.1}] 0.2 [expr {$port_x + 0.1}] $port_y
  rect metal2 [expr {$xm_x - 0.1}] 0.2 [expr {$port_x + 0.1}] 0.4
  stack $xm_x 0.3 metal2 metal4

  # xp units bridged on topmetal1 where they touch
  network_bridge 1 2 1 3
  network_bridge 4 2 4 3
  network_bridge 3 3 4 3
  # Cfd and the upper pair meet on metal2 under the inner dummy
  set xp_link_x 34.4
  lassign [network_port 1 [expr {$xp_link_x - 0.72}] -1 0.72] x1 y1
  lassign [network_port 3 [expr {$xp_link_x - 0.72}] 1 0.72] x2 y2
  rect metal2 [expr {$xp_link_x - 0.1}] $y2 [expr {$xp_link_x + 0.1}] $y1
  # up to the switches from the upper pair
  set xp_switch_x 34.69
  lassign [network_port 1 [expr {$xp_switch_x - 0.72}] 1 0.72] x3 y3
  # down to the pin from the far unit of the lower pair, on a run widened to 0.9 um: xp alone in
  # the array carries 2.5 fF less than xm and has shorter links, and this keeps the pair within 2 fF
  set xp_x 57.2
  lassign [network_port 4 22.4 -1 0.72] port_x port_y
  rect metal2 [expr {$port_x - 0.1}] 0.2 [expr {$port_x + 0.1}] $port_y
  rect metal2 [expr {$port_x - 0.1}] 0.1 [expr {$xp_x + 0.1}] 1.0
  stack $xp_x 0.3 metal2 metal4

  # bh drops to its metal4 trunk and crosses to it on metal3
  set bh_x 4.7
  set y $bh_y
  network_drop $left_drop $y
  set bh_jog [expr {$y - 1.6}]
  network_vertical metal4 $left_drop [expr {$bh_jog - 0.2}] [expr {$y - 0.6}]
  stack $left_drop $bh_jog metal3 metal4
  network_horizontal metal3 $bh_jog [expr {$left_drop - 0.2}] [expr {$bh_x + 0.2}]
  stack $bh_x $bh_jog metal3 metal4

  # bus tracks on metal3 between the array and the switches
  set track_y {}
  for {set i 0} {$i < 7} {incr i} { lappend track_y [expr {74.0 + 0.8 * $i}] }
  array set track {bh 0 runb 0 p2b 1 out 2 bd 2 bf 3 bfd 3 bs 4 vinp 5 vinn 5 vrefl 6}

  # array verticals on metal4: net, x, bottom, via4 rows
  set out_left 13.8
  set out_right 42.6
  set verticals [list \
    [list bh $bh_x [expr {$bh_jog - 0.2}] {}] \
    [list out $out_left 0 {2 3}] \
    [list bs 17.8 [expr {[lindex $row_y 4] - 0.2}] {4 1}] \
    [list bf 23.4 [expr {[lindex $row_y 2] - 0.2}] {2}] \
    [list bfd 33.0 [expr {[lindex $row_y 3] - 0.2}] {3}] \
    [list bd 37.0 [expr {[lindex $row_y 4] - 0.2}] {4 1}] \
    [list bs 46.6 [expr {[lindex $row_y 4] - 0.2}] {4 1}]]
  foreach v $verticals {
    lassign $v net x y1 rows
    set ty [lindex $track_y $track($net)]
    network_vertical metal4 $x $y1 [expr {$ty + 0.2}]
    foreach r $rows { stack $x [lindex $row_y $r] metal4 metal5 }
    stack $x $ty metal3 metal4
  }
  # right half of Ch reaches out under the bottom dummy row
  set y5 [lindex $row_y 5]
  network_vertical metal4 $out_right [expr {$y5 - 0.2}] [expr {[lindex $row_y 2] + 0.2}]
  foreach r {2 3} { stack $out_right [lindex $row_y $r] metal4 metal5 }
  network_horizontal metal4 $y5 [expr {$out_left - 0.2}] [expr {$out_right + 0.2}]

  # the rail only overlaps the ring's outer edge; the bottom gate contact sits 0.19 um inside it
  set ring_base 81.0
  set rail_bottom 80.7
  set rail_top 81.1
  set rail_y 80.9

  # dummies to the vss rail
  foreach {x r} {27.4 3 35.8 2} {
    network_vertical metal4 $x [expr {[lindex $row_y $r] - 0.2}] [expr {$rail_y + 0.2}]
    stack $x [lindex $row_y $r] metal4 metal5
    stack $x [lindex $row_y 0] metal4 metal5
    stack $x $rail_y metal1 metal4
  }

  # switches: name, device, width, length, x, gate, left net, right net; the dark side mirrors the signal side
  set centre [expr {$width / 2.0}]
  set switches {
    {xshr nmos 1 0.13 3.0 p2 bh vrefl}
    {xsinp nmos 2 0.13 5.8 p1 bs vinp}
    {xsinn nmos 2 0.13 8.6 p2 bs vinn}
    {xsfr nmos 1 0.13 11.4 p1 bf vrefl}
    {xsfo nmos 2 0.2 14.2 p2 bf out}
    {xsfop pmos 4 0.13 17.0 p2b bf out}
    {xshort nmos 1 0.13 19.8 runb out bh}
    {xsxm nmos 1 0.13 22.6 p1e bh xm}
    {xtiem nmos 2 0.13 26.2 runb xm vrefl}
    {xtiep nmos 2 0.13 34.2 runb vrefl xp}
    {xsxp nmos 1 0.13 37.8 p1e xp vrefl}
    {xsfdop pmos 4 0.13 43.4 p2b vrefl bfd}
    {xsfdo nmos 2 0.2 46.2 p2 vrefl bfd}
    {xsfdr nmos 1 0.13 49.0 p1 vrefl bfd}
    {xsdn nmos 2 0.13 51.8 p2 vinn bd}
    {xsdp nmos 2 0.13 54.6 p1 vinn bd}
  }
  # inverters: NMOS, its width and x, PMOS, its width and x, input, output, x where the output climbs to its line
  set inverters {
    {xinvn 0.3 28.7 xinvp 0.6 31.7 run runb 30.2}
    {xinv2n 0.5 56.6 xinv2p 1 58.9 p2 p2b 57.75}
  }

  # The PMOS rings are n-well ties and keep clear of the vss rail, so the 4 um PMOS switches reach
  # highest and set where the clock lines start.
  set well_base 81.63
  set clock_y {}
  set line_y 87.35
  foreach net {runb p2b run p1e p2e p1 p2} {
    lappend clock_y $net $line_y
    set line_y [expr {$line_y + 0.8}]
  }
  array set clock $clock_y
  set vdda_bottom [expr {$line_y - 0.05}]
  set vdda_top [expr {$vdda_bottom + 0.5}]
  set vdda_y [expr {($vdda_bottom + $vdda_top) / 2.0}]

  # xm and xp meet their switches on metal2 at the foot of the devices; xp keeps clear of the vss via at 35.8
  set summing {}
  set gates {}
  foreach s $switches {
    lassign $s name kind w l x gate left right
    set half [expr {$w / 2.0 + 0.67}]
    if {$kind eq "pmos"} {
      set y [expr {$well_base + $half}]
      device $name sg13_lv_pmos $x $y w $w l $l nf 1 guard 1
      network_well_tie $x $y [expr {$x < $centre ? 1 : -1}] $vdda_y $vdda_top
    } else {
      set y [expr {$ring_base + $half}]
      device $name sg13_lv_nmos $x $y w $w l $l nf 1 guard 1
    }
    network_lower_gate $x [expr {$y - $half + 0.45}]
    network_rise $x [expr {$y + $half - 0.45}] $clock($gate)
    dict lappend gates $gate $x
    # descenders step out to clear the metal2 stub on the lower gate contact
    foreach net [list $left $right] side {-1 1} {
      set terminal_x [expr {$x + $side * 0.41}]
      if {$net eq "xm" || $net eq "xp"} {
        rect metal2 [expr {$terminal_x - 0.1}] [expr {$joint_y($net) - 0.1}] [expr {$terminal_x + 0.1}] $y
        dict lappend summing $net $terminal_x
      } else {
        network_descend $terminal_x $y [lindex $track_y $track($net)]
      }
    }
  }
  dict lappend summing xm $xm_switch_x
  dict lappend summing xp $xp_switch_x
  rect metal2 [expr {$xp_switch_x - 0.1}] $y3 [expr {$xp_switch_x + 0.1}] $joint_y(xp)
  foreach net {xm xp} {
    set xs [lsort -real [dict get $summing $net]]
    rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$joint_y($net) - 0.1}] [expr {[lindex $xs end] + 0.1}] [expr {$joint_y($net) + 0.1}]
  }

  # inverters, both drains down to the output's track and up again on metal4 to its line
  set ends {}
  foreach inverter $inverters {
    lassign $inverter n_name n_w n_x p_name p_w p_x input output climb_x
    set output_y [lindex $track_y $track($output)]
    set n_y 82.4
    set gate_y [network_small $n_name $n_w $n_x $n_y]
    network_rise $n_x [expr {$gate_y - 0.15}] $clock($input)
    network_descend [expr {$n_x - 0.255}] [expr {$n_y + 0.15}] $output_y
    set source_x [expr {$n_x + 0.255}]
    rect metal2 [expr {$source_x - 0.1}] [expr {$rail_y - 0.15}] [expr {$source_x + 0.1}] [expr {$n_y + 0.15}]
    network_cut via1 $source_x $rail_y

    set half [expr {$p_w / 2.0 + 0.67}]
    set p_y [expr {$well_base + $half}]
    device $p_name sg13_lv_pmos $p_x $p_y w $p_w l 0.13 nf 1 guard 1
    network_rise $p_x [expr {$p_y + $half - 0.45}] $clock($input)
    network_descend [expr {$p_x - 0.41}] [expr {$p_y + 0.165}] $output_y
    network_lower_gate $p_x [expr {$p_y - $half + 0.45}]
    # source to the ring; a narrow source's own metal2 strip is widened to minimum area
    rect metal2 [expr {$p_x + 0.155}] [expr {$p_y - 0.165}] [expr {$p_x + 0.65}] [expr {$p_y + 0.165}]
    rect metal1 [expr {$p_x + 0.3}] [expr {$p_y - 0.1}] [expr {$p_x + 0.75}] [expr {$p_y + 0.1}]
    network_well_tie $p_x $p_y 1 $vdda_y $vdda_top

    network_vertical metal4 $climb_x [expr {$output_y - 0.2}] [expr {$clock($output) + 0.2}]
    stack $climb_x $output_y metal3 metal4
    stack $climb_x $clock($output) metal1 metal4
    dict lappend gates $output $climb_x
    lappend ends [list $output $climb_x] [list $output [expr {$n_x - 0.255}]] [list $output [expr {$p_x - 0.41}]]
  }

  # clock lines on metal1 above the switches; the inverted ones span only their gates
  foreach {net y} $clock_y {
    if {$net eq "runb" || $net eq "p2b"} {
      set xs [lsort -real [dict get $gates $net]]
      rect metal1 [expr {[lindex $xs 0] - 0.4}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.15}]
    } else {
      rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
      stack 0.3 $y metal1 metal3
      pin $net metal3 0 [expr {$y - 0.25}] 0.6 [expr {$y + 0.25}]
    }
  }

  # p1 load above the vdda rail, two rows of five units, bottom plates on out and top plates on bl
  set load_y [list 98.7 108.3]
  set load_columns {0 1 2 3 4}
  foreach y $load_y {
    foreach c $load_columns {
      device xcl[incr unit_count(load)] cap_cmim [lindex $column_x $c] $y w 8.11 l 8.11
    }
  }
  foreach y $load_y {
    foreach c [lrange $load_columns 0 end-1] {
      set x [lindex $column_x $c]
      rect metal5 [expr {$x + 4.5}] [expr {$y - 4.655}] [expr {$x + 5.1}] [expr {$y + 4.655}]
      rect metal6 [expr {$x + 3.4}] [expr {$y - 0.82}] [expr {$x + 6.2}] [expr {$y + 0.82}]
    }
  }
  foreach c $load_columns {
    set x [lindex $column_x $c]
    rect metal5 [expr {$x - 4.655}] [expr {[lindex $load_y 0] + 4.5}] [expr {$x + 4.655}] [expr {[lindex $load_y 1] - 4.5}]
  }
  foreach c {0 4} {
    set x [lindex $column_x $c]
    rect metal6 [expr {$x - 0.82}] [expr {[lindex $load_y 0] + 3.4}] [expr {$x + 0.82}] [expr {[lindex $load_y 1] - 3.4}]
  }

  # out rises on metal4 from its track to the lower row's bottom plates
  set load_out_x 13.0
  set out_y [lindex $track_y $track(out)]
  network_vertical metal4 $load_out_x [expr {$out_y - 0.2}] [expr {[lindex $load_y 0] + 0.2}]
  stack $load_out_x $out_y metal3 metal4
  stack $load_out_x [lindex $load_y 0] metal4 metal5
  lappend ends [list out $load_out_x]

  # load switch above xsdp, whose gate rise it shares, with a ring on a vss strip of its own
  set load_switch_x 54.6
  set strip_bottom 94.0
  set strip_top 94.4
  set load_ring 94.3
  set half [expr {2 / 2.0 + 0.67}]
  set load_switch_y [expr {$load_ring + $half}]
  device xsload sg13_lv_nmos $load_switch_x $load_switch_y w 2 l 0.13 nf 1 guard 1
  set gate_y [expr {$load_switch_y - $half + 0.45}]
  network_lower_gate $load_switch_x $gate_y
  rect metal2 [expr {$load_switch_x - 0.1}] [expr {$clock(p1) - 0.15}] [expr {$load_switch_x + 0.1}] $gate_y
  # the unused upper gate contact's stub is lengthened to Metal2 minimum area
  set upper_gate [expr {$load_switch_y + $half - 0.45}]
  rect metal2 [expr {$load_switch_x - 0.1}] [expr {$upper_gate - 0.145}] [expr {$load_switch_x + 0.1}] [expr {$upper_gate + 0.6}]
  rect metal1 50.0 $strip_bottom 59.0 $strip_top
  set jumper_x 50.5
  stack $jumper_x $rail_y metal1 metal4
  stack $jumper_x [expr {($strip_bottom + $strip_top) / 2.0}] metal1 metal4
  network_vertical metal4 $jumper_x [expr {$rail_y - 0.2}] $strip_top

  # bl from the top plates down to the switch's left terminal
  set drop_x 50.6
  set drop_y [lindex $load_y 0]
  rect metal6 [expr {[lindex $column_x 4] + 3.4}] [expr {$drop_y - 0.82}] [expr {$drop_x + 0.82}] [expr {$drop_y + 0.82}]
  network_drop $drop_x $drop_y
  set bl_x [expr {$load_switch_x - 0.41}]
  set bl_y [expr {$drop_y - 0.8}]
  network_lane $bl_x $load_switch_y $bl_y $drop_x

  # vrefl from its track up to the switch's right terminal
  set vrefl_x [expr {$load_switch_x + 0.41}]
  set riser_x 56.0
  stack $vrefl_x $load_switch_y metal2 metal4
  network_horizontal metal4 $load_switch_y [expr {$vrefl_x - 0.2}] [expr {$riser_x + 0.2}]
  set vrefl_y [lindex $track_y $track(vrefl)]
  network_vertical metal4 $riser_x [expr {$vrefl_y - 0.2}] [expr {$load_switch_y + 0.2}]
  stack $riser_x $vrefl_y metal3 metal4
  lappend ends [list vrefl $riser_x]

  # the load's short beside its switch, bl on the left and out on the right
  set short_x 57.4
  set short_half [expr {1 / 2.0 + 0.67}]
  set short_y [expr {$load_ring + $short_half}]
  device xshortl sg13_lv_nmos $short_x $short_y w 1 l 0.13 nf 1 guard 1
  network_lower_gate $short_x [expr {$short_y - $short_half + 0.45}]
  set short_gate [expr {$short_y + $short_half - 0.45}]
  set runb_lane 97.0
  rect metal2 [expr {$short_x - 0.1}] $short_gate [expr {$short_x + 0.1}] [expr {$runb_lane + 0.1}]
  network_horizontal metal2 $runb_lane [expr {$short_x - 0.1}] 60.0
  set bl_short_x [expr {$short_x - 0.41}]
  network_lane $bl_short_x $short_y $bl_y $bl_x
  set out_short_x [expr {$short_x + 0.41}]
  set out_lane 100.5
  network_lane $out_short_x $short_y $out_lane 48.5
  stack 48.5 $out_lane metal4 metal5

  # runb down the right edge to its pin, clear of the array's bottom plates
  set runb_x 59.9
  set runb_y [lindex $track_y $track(runb)]
  network_vertical metal4 $runb_x 0 [expr {$runb_lane + 0.2}]
  stack $runb_x $runb_y metal3 metal4
  stack $runb_x $runb_lane metal2 metal4

  # bus tracks
  foreach v $verticals { lappend ends [list [lindex $v 0] [lindex $v 1]] }
  lappend ends [list out $out_left] [list runb $runb_x]
  foreach s $switches {
    lassign $s name kind w l x gate left right
    lappend ends [list $left [expr {$x - 0.41}]] [list $right [expr {$x + 0.41}]]
  }
  lappend ends [list vinp 0.1] [list vrefl 0.1] [list vinn [expr {$width - 0.1}]]
  foreach net {bh runb p2b out bd bf bfd bs vinp vinn vrefl} {
    set xs {}
    foreach e $ends { if {[lindex $e 0] eq $net} { lappend xs [lindex $e 1] } }
    set xs [lsort -real $xs]
    set y [lindex $track_y $track($net)]
    set x1 [expr {max(0, [lindex $xs 0] - 0.2)}]
    set x2 [expr {min($width, [lindex $xs end] + 0.2)}]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  }
  pin vinp metal3 0 [expr {[lindex $track_y $track(vinp)] - 0.25}] 0.6 [expr {[lindex $track_y $track(vinp)] + 0.25}]
  pin vrefl metal3 0 [expr {[lindex $track_y $track(vrefl)] - 0.25}] 0.6 [expr {[lindex $track_y $track(vrefl)] + 0.25}]
  pin vinn metal3 [expr {$width - 0.6}] [expr {[lindex $track_y $track(vinn)] - 0.25}] $width [expr {[lindex $track_y $track(vinn)] + 0.25}]

  # rails
  pin vss metal1 0 $rail_bottom $width $rail_top
  pin vdda metal1 0 $vdda_bottom $width $vdda_top

  # output pins on the bottom edge
  foreach {net x} [list xm $xm_x out $out_left xp $xp_x runb $runb_x] {
    pin $net metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
  }
}

network_draw
