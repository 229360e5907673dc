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

# a device under 0.6 um has no room for gate and drain vias inside a guard ring
proc network_small {name w x y} {
  device $name sg13_lv_nmos $x $y w $w l 0.13 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
  set offset [expr {$w < 0.2 ? 0.285 : 0.255}]
  foreach side {-1 1} {
    set sx [expr {$x + $side * $offset}]
    set inner [expr {$x + $side * 0.095}]
    set outer [expr {$x + $side * ($offset + 0.3)}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y - 0.105}] [expr {max($inner, $outer)}] [expr {$y + 0.105}]
    network_cut via1 $sx $y
  }
  rect metal1 [expr {$x - 0.15}] [expr {$y + 0.29}] [expr {$x + 0.15}] [expr {$y + 1.25}]
  # the unused lower gate contact alone is under Metal1 minimum area
  rect metal1 [expr {$x - 0.15}] [expr {$y - 0.75}] [expr {$x + 0.15}] [expr {$y - 0.29}]
  network_cut via1 $x [expr {$y + 1.1}]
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
  array set unit_count {S 0 D 0 H 0 dummy 0}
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
  array set track {bh 0 runb 0 out 2 bd 2 bf 3 bfd 3 bs 4 vinp 5 vinn 5 vrefl 6}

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

  # switches: name, width, length, x, gate, left net, right net
  set centre [expr {$width / 2.0}]
  set switches {
    {xshr 1 0.13 5.6 p2 bh vrefl}
    {xsinp 2 0.13 9.0 p1 bs vinp}
    {xsinn 2 0.13 12.4 p2 bs vinn}
    {xsfr 1 0.13 15.8 p1 bf vrefl}
    {xsfo 2 0.2 19.2 p2 bf out}
    {xsxm 1 0.13 22.6 p1e bh xm}
    {xtiem 0.15 0.13 26.0 runb xm vrefl}
    {xtiep 0.15 0.13 34.4 runb vrefl xp}
    {xsxp 1 0.13 37.8 p1e xp vrefl}
    {xsfdo 2 0.2 41.2 p2 vrefl bfd}
    {xsfdr 1 0.13 44.6 p1 vrefl bfd}
    {xsdn 2 0.13 48.0 p2 vinn bd}
    {xsdp 2 0.13 51.4 p1 vinn bd}
  }
  set clock_y {runb 85.15 run 85.95 p1e 86.75 p2e 87.55 p1 88.35 p2 89.15}
  array set clock $clock_y
  set vdda_bottom 89.9
  set vdda_top 90.4

  # xm and xp meet their switches on metal2 at the foot of the devices; xp keeps clear of the vss via at 35.8
  set summing {}
  foreach s $switches {
    lassign $s name w l x gate left right
    if {$w < 0.5} {
      set y 82.4
      network_small $name $w $x $y
      set offset 0.285
      set gate_y [expr {$y + 0.95}]
      set strip_y [expr {$y + 0.15}]
    } else {
      set half [expr {$w > 1.5 ? 1.67 : 1.17}]
      set y [expr {$ring_base + $half}]
      device $name sg13_lv_nmos $x $y w $w l $l nf 1 guard 1
      # descenders step out to clear the metal2 stub on the lower gate contact
      set offset 0.41
      set gate_y [expr {$y + $half - 0.45}]
      set strip_y $y
      network_lower_gate $x [expr {$y - $half + 0.45}]
    }
    network_rise $x $gate_y $clock($gate)
    foreach net [list $left $right] side {-1 1} {
      set terminal_x [expr {$x + $side * $offset}]
      if {$net eq "xm" || $net eq "xp"} {
        rect metal2 [expr {$terminal_x - 0.1}] [expr {$joint_y($net) - 0.1}] [expr {$terminal_x + 0.1}] $strip_y
        dict lappend summing $net $terminal_x
      } else {
        network_descend $terminal_x $strip_y [lindex $track_y $track($net)]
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

  # run inverter
  set invn_x 28.7
  set invp_x 31.7
  set runb_y [lindex $track_y $track(runb)]
  network_small xinvn 0.3 $invn_x 82.4
  network_rise $invn_x 83.35 $clock(run)
  network_descend [expr {$invn_x - 0.255}] 82.55 $runb_y
  set source_x [expr {$invn_x + 0.255}]
  rect metal2 [expr {$source_x - 0.1}] [expr {$rail_y - 0.15}] [expr {$source_x + 0.1}] 82.55
  network_cut via1 $source_x $rail_y

  set invp_y 82.6
  device xinvp sg13_lv_pmos $invp_x $invp_y w 0.6 l 0.13 nf 1 guard 1
  network_rise $invp_x [expr {$invp_y + 0.52}] $clock(run)
  network_descend [expr {$invp_x - 0.41}] [expr {$invp_y + 0.165}] $runb_y
  network_lower_gate $invp_x [expr {$invp_y - 0.52}]
  # source to the nwell ring, ring to the vdda rail; the source's own metal2 strip is widened to minimum area
  rect metal2 [expr {$invp_x + 0.155}] [expr {$invp_y - 0.165}] [expr {$invp_x + 0.65}] [expr {$invp_y + 0.165}]
  rect metal1 [expr {$invp_x + 0.3}] [expr {$invp_y - 0.1}] [expr {$invp_x + 0.75}] [expr {$invp_y + 0.1}]
  rect metal1 [expr {$invp_x + 0.8}] [expr {$invp_y - 0.15}] [expr {$invp_x + 1.25}] [expr {$invp_y + 0.15}]
  set riser_x [expr {$invp_x + 1.05}]
  network_cut via1 $riser_x $invp_y
  rect metal2 [expr {$riser_x - 0.1}] [expr {$invp_y - 0.15}] [expr {$riser_x + 0.1}] [expr {$vdda_top - 0.1}]
  network_cut via1 $riser_x [expr {($vdda_bottom + $vdda_top) / 2.0}]

  # runb climbs over the inverter on metal4
  network_vertical metal4 $centre [expr {$runb_y - 0.2}] [expr {$clock(runb) + 0.2}]
  stack $centre $runb_y metal3 metal4
  stack $centre $clock(runb) metal1 metal4

  # clock lines on metal1 above the switches
  foreach {net y} $clock_y {
    if {$net eq "runb"} {
      rect metal1 25.6 [expr {$y - 0.15}] 34.8 [expr {$y + 0.15}]
    } else {
      rect metal1 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]
      stack 0.3 $y metal1 metal3
      pin $net metal3 0 [expr {$y - 0.25}] 0.6 [expr {$y + 0.25}]
    }
  }

  # bus tracks
  set ends {}
  foreach v $verticals { lappend ends [list [lindex $v 0] [lindex $v 1]] }
  lappend ends [list out $out_left] [list runb $centre] [list runb [expr {$invn_x - 0.255}]] [list runb [expr {$invp_x - 0.41}]]
  foreach s $switches {
    lassign $s name w l x gate left right
    set offset [expr {$w < 0.5 ? 0.285 : 0.41}]
    lappend ends [list $left [expr {$x - $offset}]] [list $right [expr {$x + $offset}]]
  }
  lappend ends [list vinp 0.1] [list vrefl 0.1] [list vinn [expr {$width - 0.1}]]
  foreach net {bh runb out bd bf bfd bs vinp vinn vrefl} {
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
  foreach {net x} [list xm $xm_x out $out_left xp $xp_x] {
    pin $net metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
  }
}

network_draw
