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

load sh_network -silent

set pitch_x 9.6
set column_x {}
for {set c 0} {$c < 6} {incr c} { lappend column_x [expr {6.2 + $c * $pitch_x}] }
# wider middle channel: the two inner dummies tie down into it beside the bh wire
set row_y {71.6 58.9 46.2 30.7 18.0 5.3}
set channel_y {}
for {set r 0} {$r < 5} {incr r} {
  lappend channel_y [expr {([lindex $row_y $r] + [lindex $row_y [expr {$r + 1}]]) / 2.0}]
}
set left_drop 0.91
set right_drop 59.49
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

# inner dummies tie into the middle channel
network_tie [lindex $column_x 3] [lindex $row_y 2] down
network_tie [lindex $column_x 2] [lindex $row_y 3] up

# bottom plate joins on metal5
proc network_join_x {r c} {
  global column_x row_y
  set y [lindex $row_y $r]
  rect metal5 [expr {[lindex $column_x $c] + 4.5}] [expr {$y - 4.655}] [expr {[lindex $column_x [expr {$c + 1}]] - 4.5}] [expr {$y + 4.655}]
}
proc network_join_y {r c} {
  global column_x row_y
  set x [lindex $column_x $c]
  rect metal5 [expr {$x - 4.655}] [expr {[lindex $row_y [expr {$r + 1}]] + 4.5}] [expr {$x + 4.655}] [expr {[lindex $row_y $r] - 4.5}]
}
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

# top plate wires on topmetal1
proc network_channel {r x1 x2} {
  global channel_y
  set y [lindex $channel_y $r]
  rect metal6 $x1 [expr {$y - 0.82}] $x2 [expr {$y + 0.82}]
}
proc network_stub {r c channel} {
  global column_x row_y channel_y
  set x [lindex $column_x $c]
  set y [lindex $row_y $r]
  set yc [lindex $channel_y $channel]
  if {$yc > $y} { set y1 [expr {$y + 3.0}] } else { set y1 [expr {$y - 3.0}] }
  rect metal6 [expr {$x - 0.82}] [expr {min($y1, $yc)}] [expr {$x + 0.82}] [expr {max($y1, $yc)}]
}
set left_end [expr {$left_drop - 0.82}]
set right_end [expr {$right_drop + 0.82}]
set inner_left [expr {[lindex $column_x 2] - 0.82}]
set inner_right [expr {[lindex $column_x 4] + 0.82}]

# xp above row 1 and below row 3
network_channel 0 $inner_left $right_end
network_stub 1 2 0
network_stub 1 3 0
network_channel 3 $inner_left $right_end
network_stub 3 3 3
network_stub 4 2 3
network_stub 4 3 3
# xm below rows 1 and 4
network_channel 1 $left_end $inner_right
network_stub 1 1 1
network_stub 1 4 1
network_stub 2 2 1
network_channel 4 $left_end $inner_right
network_stub 4 1 4
network_stub 4 4 4
# bh in the middle channel
network_channel 2 $left_end $inner_right
foreach c {1 4} {
  network_stub 2 $c 2
  network_stub 3 $c 2
}

# drops to the metal4 trunks
set xm_x 3.2
set bh_x 4.7
set xp_x 57.2
foreach r {1 4} {
  set y [lindex $channel_y $r]
  network_drop $left_drop $y
  network_horizontal metal4 [expr {$y - 0.8}] [expr {$left_drop - 0.2}] [expr {$xm_x + 0.2}]
}
foreach r {0 3} {
  set y [lindex $channel_y $r]
  network_drop $right_drop $y
  network_horizontal metal4 [expr {$y - 0.8}] [expr {$xp_x - 0.2}] [expr {$right_drop + 0.2}]
}
# bh crosses the xm trunk on metal3
set y [lindex $channel_y 2]
network_drop $left_drop $y
set bh_jog [expr {$y - 1.6}]
network_vertical metal4 $left_drop [expr {$bh_jog - 0.2}] [expr {$y - 0.6}]
stack $left_drop $bh_jog metal3 metal4
network_horizontal metal3 $bh_jog [expr {$left_drop - 0.2}] [expr {$bh_x + 0.2}]
stack $bh_x $bh_jog metal3 metal4

# bus tracks on metal3 between the array and the switches
set track_y {}
for {set i 0} {$i < 7} {incr i} { lappend track_y [expr {74.0 + 0.8 * $i}] }
array set track {bh 0 runb 0 xm 1 xp 1 out 2 bd 2 bf 3 bfd 3 bs 4 vinp 5 vinn 5 vrefl 6}

# array verticals on metal4: net, x, bottom, via4 rows
set out_left 13.8
set out_right 42.6
set verticals [list \
  [list xm $xm_x 0 {}] \
  [list bh $bh_x [expr {$bh_jog - 0.2}] {}] \
  [list xp $xp_x 0 {}] \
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

proc network_descend {x y net} {
  global track_y track
  set ty [lindex $track_y $track($net)]
  rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
  network_cut via2 $x $ty
}

proc network_rise {x y net} {
  global clock
  set cy $clock($net)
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
  network_rise $x $gate_y $gate
  network_descend [expr {$x - $offset}] $strip_y $left
  network_descend [expr {$x + $offset}] $strip_y $right
}

# run inverter
set invn_x 28.7
set invp_x 31.7
network_small xinvn 0.3 $invn_x 82.4
network_rise $invn_x 83.35 run
network_descend [expr {$invn_x - 0.255}] 82.55 runb
set source_x [expr {$invn_x + 0.255}]
rect metal2 [expr {$source_x - 0.1}] [expr {$rail_y - 0.15}] [expr {$source_x + 0.1}] 82.55
network_cut via1 $source_x $rail_y

set invp_y 82.6
device xinvp sg13_lv_pmos $invp_x $invp_y w 0.6 l 0.13 nf 1 guard 1
network_rise $invp_x [expr {$invp_y + 0.52}] run
network_descend [expr {$invp_x - 0.41}] [expr {$invp_y + 0.165}] runb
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
network_vertical metal4 $centre [expr {[lindex $track_y $track(runb)] - 0.2}] [expr {$clock(runb) + 0.2}]
stack $centre [lindex $track_y $track(runb)] metal3 metal4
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
foreach net {bh runb xm xp out bd bf bfd bs vinp vinn vrefl} {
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
