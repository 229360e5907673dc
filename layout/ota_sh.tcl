# snap to the 10 nm grid, nudged so that both edges of a via round the same way
proc ota_snap {v} {
  return [format %.2f [expr {round($v * 100.0 + 1e-6) / 100.0}]]
}

proc ota_rect {layer x1 y1 x2 y2} {
  rect $layer [ota_snap $x1] [ota_snap $y1] [ota_snap $x2] [ota_snap $y2]
}

proc ota_transistor {instance generator x y w l nf args} {
  global ota_dev
  # the kit's gate via stubs on narrow long devices sit too close to the drain strips, so those get a gate stack here
  set viagate [expr {$w >= 2 || $l < 0.5 ? 100 : 0}]
  # long gates keep full length strips that crowd the gate via bar, so shorten them
  set cover [expr {$w >= 2 && $l >= 0.5 ? 70 : 100}]
  # a missing gate contact row shortens the cell by 0.19 on that side, and the cell is placed by its centre
  set shift 0.0
  if {[dict exists $args botc] && ![dict get $args botc]} {set shift [expr {$shift + 0.095}]}
  if {[dict exists $args topc] && ![dict get $args topc]} {set shift [expr {$shift - 0.095}]}
  device $instance $generator $x [expr {$y + $shift}] w $w l $l nf $nf guard 1 viagate $viagate conn_gates 1 viasrc $cover viadrn $cover {*}$args
  set ota_dev($instance) [list $x $y $w $l $nf [expr {$l + 0.38}] $generator $cover $viagate]
}

proc ota_get {instance key} {
  global ota_dev
  lassign $ota_dev($instance) x y w l nf pitch generator cover viagate
  return [set $key]
}

proc ota_column {instance i} {
  return [expr {[ota_get $instance x] + ($i - [ota_get $instance nf] / 2.0) * [ota_get $instance pitch]}]
}

proc ota_finger {instance i} {
  return [expr {[ota_get $instance x] + ($i - ([ota_get $instance nf] - 1) / 2.0) * [ota_get $instance pitch]}]
}

proc ota_columns {instance parity} {
  set result {}
  for {set i 0} {$i <= [ota_get $instance nf]} {incr i} {
    if {$parity eq "all" || ($parity eq "even" && $i % 2 == 0) || ($parity eq "odd" && $i % 2 == 1)} {
      lappend result [ota_column $instance $i]
    }
  }
  return $result
}

# strap bands over the drain and source strips, relative to the device centre
proc ota_band {instance which} {
  set w [ota_get $instance w]
  # bands wider than 0.39 need 0.24 to their partner band and to the gate lane, not the plain 0.21
  set inner [expr {$w >= 2 ? 0.12 : 0.105}]
  set top [expr {$w / 2.0 - ($w >= 2 ? 0.22 : 0.19)}]
  if {[ota_get $instance cover] < 100} {
    set top [expr {min($top, [ota_get $instance cover] / 100.0 * ($w / 2.0 - 0.03) - 0.05)}]
  }
  # the pair's outer drain bands stop short of the strip ends, clear of the gate bar
  set outer [expr {min($top, 1.95)}]
  switch $which {
    up {return [list $inner $top]}
    down {return [list [expr {-$top}] [expr {-$inner}]]}
    top3 {return [list 1.05 $outer]}
    mid3 {return [list -0.6 0.6]}
    bottom3 {return [list [expr {-$outer}] -1.05]}
  }
}

proc ota_strap_height {instance which} {
  lassign [ota_band $instance $which] y1 y2
  return [expr {[ota_get $instance y] + ($y1 + $y2) / 2.0}]
}

# metal3 strap with via2 on the chosen strips
proc ota_strap {instance which parity {x1 ""} {x2 ""}} {
  lassign [ota_band $instance $which] low high
  set y [ota_get $instance y]
  set columns [ota_columns $instance $parity]
  if {$x1 eq ""} {set x1 [expr {[lindex $columns 0] - 0.3}]}
  if {$x2 eq ""} {set x2 [expr {[lindex $columns end] + 0.3}]}
  ota_rect metal3 $x1 [expr {$y + $low}] $x2 [expr {$y + $high}]
  foreach column $columns {
    ota_rect via2 [expr {$column - 0.1}] [expr {$y + $low}] [expr {$column + 0.1}] [expr {$y + $high}]
  }
}

proc ota_lane {instance side} {
  set w [ota_get $instance w]
  set sign [expr {$side eq "top" ? 1 : -1}]
  return [expr {[ota_get $instance y] + $sign * ($w / 2.0 + 0.22)}]
}

# via2 from the gate bar up to a metal3 lane, returns its centre
proc ota_gate {instance side {finger 0}} {
  set w [ota_get $instance w]
  set pitch [ota_get $instance pitch]
  set xfinger [ota_finger $instance $finger]
  set ylane [ota_lane $instance $side]
  if {[ota_get $instance viagate]} {
    set xvia [expr {$xfinger + $pitch / 2.0}]
    if {[ota_get $instance nf] == 1} {
      ota_rect metal2 [expr {$xfinger - 0.1}] [expr {$ylane - 0.1}] [expr {$xvia + 0.25}] [expr {$ylane + 0.1}]
    }
  } else {
    # widen the metal1 gate bar for via1, then step over to via2 so the vias do not stack
    set xvia [expr {$xfinger + 0.15}]
    ota_rect metal1 [expr {$xfinger - 0.32}] [expr {$ylane - 0.11}] [expr {$xfinger + 0.08}] [expr {$ylane + 0.11}]
    ota_rect via1 [expr {$xfinger - 0.22}] [expr {$ylane - 0.1}] [expr {$xfinger - 0.02}] [expr {$ylane + 0.1}]
    ota_rect metal2 [expr {$xfinger - 0.36}] [expr {$ylane - 0.2}] [expr {$xfinger + 0.36}] [expr {$ylane + 0.2}]
  }
  ota_rect via2 [expr {$xvia - 0.1}] [expr {$ylane - 0.1}] [expr {$xvia + 0.1}] [expr {$ylane + 0.1}]
  ota_rect metal3 [expr {$xvia - 0.3}] [expr {$ylane - 0.2}] [expr {$xvia + 0.3}] [expr {$ylane + 0.2}]
  return [list $xvia $ylane]
}

# gate tap on a pair unit's metal1 bar, drawn without the kit's metal2 bar; returns the via height
proc ota_pair_gate {instance x} {
  set bar [expr {[ota_get $instance y] + 0.14 + [ota_get $instance w] / 2.0}]
  # without the kit's gate vias the drain and source strips reach higher in metal2, so the via sits 0.21 clear of them
  set y [expr {$bar + 0.24}]
  # the bar is too thin for via1, so widen it upwards into the room left by the ring's missing top metal
  ota_rect metal1 [expr {$x - 0.2}] $bar [expr {$x + 0.2}] [expr {$y + 0.15}]
  ota_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  ota_rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  return $y
}

# stacked vias from first to last, 0.4 um pads above each
proc ota_stack {x y first last} {
  set vias {via1 via2 via3 via4}
  set metals {metal2 metal3 metal4 metal5}
  for {set i [lsearch $vias $first]} {$i <= [lsearch $vias $last]} {incr i} {
    ota_rect [lindex $vias $i] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    ota_rect [lindex $metals $i] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  }
}

proc ota_metal3 {x1 x2 y {h 0.4}} {
  ota_rect metal3 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

proc ota_via3 {x y} {
  ota_rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal4 column with via3 on each listed height
proc ota_drop {x ys {thickness 0.4}} {
  set ys [lsort -real $ys]
  ota_rect metal4 [expr {$x - $thickness / 2.0}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $thickness / 2.0}] [expr {[lindex $ys end] + 0.2}]
  foreach y $ys {ota_via3 $x $y}
}

# guard ring metal1 centre lines
proc ota_ring {instance side} {
  set x [ota_get $instance x]
  set y [ota_get $instance y]
  set w [ota_get $instance w]
  set nf [ota_get $instance nf]
  set pitch [ota_get $instance pitch]
  set margin [expr {[string match *pmos [ota_get $instance generator]] ? 0.46 : 0.18}]
  set halfWidth [expr {$nf * $pitch / 2.0 + 0.43 + 0.08 + $margin}]
  set halfHeight [expr {$w / 2.0 + 0.51 + 0.08 + $margin}]
  switch $side {
    top {return [expr {$y + $halfHeight - $margin}]}
    bottom {return [expr {$y - $halfHeight + $margin}]}
    left {return [expr {$x - $halfWidth + $margin}]}
    right {return [expr {$x + $halfWidth - $margin}]}
  }
}

# ring to a metal3 shape above or below, by a metal2 stub
proc ota_tie_vertical {instance side x ytarget} {
  set yring [ota_ring $instance $side]
  if {$side eq "bottom"} {
    set y1 [expr {$yring - 0.32}]
    set y2 [expr {$yring + 0.08}]
  } else {
    set y1 [expr {$yring - 0.08}]
    set y2 [expr {$yring + 0.32}]
  }
  set yvia [expr {($y1 + $y2) / 2.0}]
  ota_rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
  ota_rect via1 [expr {$x - 0.1}] [expr {$yvia - 0.1}] [expr {$x + 0.1}] [expr {$yvia + 0.1}]
  ota_rect metal2 [expr {$x - 0.2}] [expr {min($y1, $ytarget - 0.2)}] [expr {$x + 0.2}] [expr {max($y2, $ytarget + 0.2)}]
  ota_rect via2 [expr {$x - 0.1}] [expr {$ytarget - 0.1}] [expr {$x + 0.1}] [expr {$ytarget + 0.1}]
}

# ring side segment to a metal3 shape at height y
proc ota_tie_side {instance side y} {
  set xring [ota_ring $instance $side]
  if {$side eq "left"} {
    set x1 [expr {$xring - 0.32}]
    set x2 [expr {$xring + 0.08}]
  } else {
    set x1 [expr {$xring - 0.08}]
    set x2 [expr {$xring + 0.32}]
  }
  set xvia [expr {($x1 + $x2) / 2.0}]
  ota_rect metal1 $x1 [expr {$y - 0.6}] $x2 [expr {$y - 0.2}]
  ota_rect via1 [expr {$xvia - 0.1}] [expr {$y - 0.5}] [expr {$xvia + 0.1}] [expr {$y - 0.3}]
  ota_rect metal2 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.2}]
  ota_rect via2 [expr {$xvia - 0.1}] [expr {$y - 0.1}] [expr {$xvia + 0.1}] [expr {$y + 0.1}]
}

proc ota_draw {} {
  load ota_sh -silent
  box 0 0 0 0

  set width 57.6
  set top 45.0

  # row heights
  set rowMirror 4.27
  set rowCascodeN 10.2
  set rowCascodeP 19.15
  set rowBoosterP 20.65
  set rowSources 27.05
  set rowTail1 30.15
  set rowTail2 33.25
  set rowTail3 36.35
  # the pair cells lack the bottom gate contacts, so their channels sit 0.095 below the cell centre at 41.445
  set rowPair 41.35

  # channel lanes
  set lowerLaneOne 15.25
  set lowerLaneTwo 14.6
  set lowerLaneThree 13.95
  set upperLane 23.25
  set railVdda 24.9

  # core columns
  set columnLeft 20.99
  set columnRight 35.37

  # input pair, dummies at both ends, gate contacts on the top row only
  # the wider ring keeps the p implant 0.3 clear of the gate ends, which the kit's default misses without a bottom contact row
  set pairOptions {botc 0 set_y_to_guard 0.31}
  # the pair's own gate vias and the ring's top metal would only add gate capacitance
  set unitOptions [concat $pairOptions viagate 0 full_metal 0 gtc 0]
  ota_transistor XMD_1 sg13_lv_pmos 4.17 $rowPair 5 0.16 2 {*}$pairOptions
  ota_transistor XM1_1 sg13_lv_pmos 11.51 $rowPair 5 0.16 18 {*}$unitOptions
  ota_transistor XM2_1 sg13_lv_pmos 23.17 $rowPair 5 0.16 18 {*}$unitOptions
  ota_transistor XM2_2 sg13_lv_pmos 34.83 $rowPair 5 0.16 18 {*}$unitOptions
  ota_transistor XM1_2 sg13_lv_pmos 46.49 $rowPair 5 0.16 18 {*}$unitOptions
  ota_transistor XMD_2 sg13_lv_pmos 53.83 $rowPair 5 0.16 2 {*}$pairOptions

  # tail, three rows of thirty fingers
  ota_transistor XMT_1 sg13_lv_pmos 29.0 $rowTail1 1 1 30
  ota_transistor XMT_2 sg13_lv_pmos 29.0 $rowTail2 1 1 30
  ota_transistor XMT_3 sg13_lv_pmos 29.0 $rowTail3 1 1 30

  # current sources on vbp
  ota_transistor XMC4 sg13_lv_pmos 3.84 $rowSources 1 1 3
  ota_transistor XMC5 sg13_lv_pmos 9.92 $rowSources 1 1 3
  ota_transistor XMB1 sg13_lv_pmos 28.46 $rowSources 1 1 1
  ota_transistor XMS sg13_lv_pmos 36.61 $rowSources 1 1 8
  ota_transistor XMA9 sg13_lv_pmos 44.76 $rowSources 1 1 1
  ota_transistor XMA8 sg13_lv_pmos 48.08 $rowSources 1 1 1
  ota_transistor XMA1 sg13_lv_pmos 53.47 $rowSources 1 1 4

  # cascodes, each p cascode in its own well
  ota_transistor XM3 sg13_lv_pmos $columnLeft $rowCascodeP 5 0.2 18
  ota_transistor XM4 sg13_lv_pmos $columnRight $rowCascodeP 5 0.2 18
  ota_transistor XMC6 sg13_lv_pmos 5.5 $rowBoosterP 2 0.3 1
  ota_transistor XMC7 sg13_lv_pmos 8.12 $rowBoosterP 2 0.3 1
  ota_transistor XMA2 sg13_lv_pmos 45.5 $rowCascodeP 4 0.3 3
  ota_transistor XMA3 sg13_lv_pmos 49.48 $rowCascodeP 4 0.3 3

  ota_transistor XM5 sg13_lv_nmos $columnLeft $rowCascodeN 4 0.3 12
  ota_transistor XM6 sg13_lv_nmos $columnRight $rowCascodeN 4 0.3 12
  ota_transistor XMC1 sg13_lv_nmos 4.5 $rowCascodeN 4 1 2
  ota_transistor XMC2 sg13_lv_nmos 8.0 $rowCascodeN 4 0.5 1
  ota_transistor XMC3 sg13_lv_nmos 10.56 $rowCascodeN 4 0.5 1
  ota_transistor XMA4 sg13_lv_nmos 44.6 $rowCascodeN 5 1 1
  ota_transistor XMA6 sg13_lv_nmos 47.31 $rowCascodeN 2 0.3 1
  ota_transistor XMA7 sg13_lv_nmos 49.67 $rowCascodeN 2 0.3 1
  ota_transistor XMA5 sg13_lv_nmos 52.38 $rowCascodeN 5 1 1

  # mirror and booster loads
  ota_transistor XM7 sg13_lv_nmos $columnLeft $rowMirror 4 0.4 8
  ota_transistor XM8 sg13_lv_nmos $columnRight $rowMirror 4 0.4 8
  ota_transistor XMC8 sg13_lv_nmos 4.0 $rowMirror 2 2 1
  ota_transistor XMC9 sg13_lv_nmos 8.06 $rowMirror 2 2 1
  ota_transistor XMB2 sg13_lv_nmos 44.6 $rowMirror 2 1 1

  # restore devices, the p side's switch beside the p booster loads
  ota_transistor XRP sg13_lv_nmos 13.5 $rowMirror 1 0.13 1
  ota_transistor XMB4 sg13_lv_nmos 47.31 $rowMirror 1.07 0.3 1
  ota_transistor XRN sg13_lv_nmos 49.67 $rowMirror 2 0.13 1
  ota_transistor XMB3 sg13_lv_pmos 52.78 $rowMirror 1 1 1

  # booster compensation
  device XCC cap_cmim 4.05 9.0 w 6 l 6

  # supply rails
  ota_rect metal3 0 0 $width 1.0
  ota_rect metal3 0 [expr {$railVdda - 0.55}] $width [expr {$railVdda + 0.55}]

  # input pair straps
  ota_strap XM1_1 top3 even 6.46 52.54
  ota_strap XM1_2 top3 even
  ota_strap XM1_1 mid3 odd 6.46 52.54
  foreach unit {XM2_1 XM2_2 XM1_2} {ota_strap $unit mid3 odd}
  ota_strap XM2_1 bottom3 even 6.46 52.54
  ota_strap XM2_2 bottom3 even
  set strapUpperDiode [ota_strap_height XM1_1 top3]
  set strapTail [ota_strap_height XM1_1 mid3]
  set strapUpperOut [ota_strap_height XM1_1 bottom3]

  # pair gates, inp tapped at the facing ends of its bars to keep its crossing short
  set tapInp [ota_pair_gate XM1_1 16.17]
  ota_pair_gate XM1_2 41.83
  foreach x {16.17 41.83} {ota_stack $x $tapInp via2 via4}
  # inp crosses over the inn units on metal5, away from the drain and tail straps
  ota_rect metal5 16.17 [expr {$tapInp - 0.11}] 41.83 [expr {$tapInp + 0.11}]
  # the inp pin lands on the bar of its unit below
  ota_pair_gate XM1_1 11.51
  ota_stack 11.51 $tapInp via2 via2

  # inn on a metal4 run above the ring, reaching left over XM1_1 so that it carries inp's wiring within 1 fF
  set runInn 44.75
  set tapInn [ota_pair_gate XM2_1 [ota_get XM2_1 x]]
  ota_pair_gate XM2_2 [ota_get XM2_2 x]
  foreach unit {XM2_1 XM2_2} {
    set x [ota_get $unit x]
    ota_stack $x $tapInn via2 via3
    ota_rect metal4 [expr {$x - 0.2}] $tapInn [expr {$x + 0.2}] $runInn
  }
  ota_rect metal4 14.5 [expr {$runInn - 0.11}] [expr {[ota_get XM2_2 x] + 0.2}] [expr {$runInn + 0.11}]

  # dummies tied to vdda
  foreach {unit x1 x2 xvia} {XMD_1 2.3 4.91 2.6 XMD_2 53.09 55.9 55.5} {
    ota_strap $unit mid3 all $x1 $x2
    ota_gate $unit top 0
    ota_rect metal3 [expr {[ota_get $unit x] - 0.74}] $rowPair [expr {[ota_get $unit x] + 0.74}] [expr {[ota_lane $unit top] + 0.2}]
  }

  # tail rows
  foreach unit {XMT_1 XMT_2 XMT_3} {
    ota_strap $unit up odd 2.3 55.9
    ota_strap $unit down even
    ota_gate $unit top 7
    ota_gate $unit top 22
    ota_metal3 7.3 50.7 [ota_lane $unit top] 0.2
  }

  # vbp row, sources on vdda
  foreach unit {XMC4 XMC5 XMB1 XMS} {
    ota_strap $unit up odd
    ota_gate $unit top 0
  }
  ota_rect metal3 0.8 [expr {$rowSources + 0.105}] 42.9 [expr {$rowSources + 0.305}]
  ota_metal3 0.8 42.9 [ota_lane XMS top] 0.2
  ota_strap XMA1 up odd 50.3 56.9
  ota_gate XMA1 top 1
  ota_metal3 50.3 56.9 [ota_lane XMA1 top] 0.2
  ota_drop 50.5 [list [ota_lane XMA1 top] [ota_lane XMT_1 top]]
  ota_strap XMC4 down even 1.5 6.3
  ota_strap XMC5 down even 7.6 10.8
  ota_strap XMB1 down even 26.9 30.0
  ota_strap XMS down even 30.3 42.8
  ota_strap XMA1 down even 50.3 56.9

  # booster supply feeds the n booster loads
  ota_strap XMA9 up odd 43.6 49.5
  ota_strap XMA8 up odd 43.6 49.5
  ota_strap XMA9 down even 43.6 45.8
  ota_strap XMA8 down even 46.7 48.0
  ota_gate XMA9 top 0
  ota_gate XMA8 top 0
  ota_metal3 43.6 49.5 [ota_lane XMA8 top] 0.2
  set laneAuxSupply [ota_lane XMS bottom]
  ota_metal3 42.2 48.8 $laneAuxSupply 0.2
  ota_drop 42.5 [list [ota_strap_height XMS down] $laneAuxSupply]
  ota_drop 48.5 [list [ota_strap_height XMA8 up] $laneAuxSupply]

  # main cascodes, bodies tied to their sources
  ota_strap XM3 up odd 13.2 26.6
  ota_strap XM3 down even
  ota_strap XM4 up odd 29.9 41.6
  ota_strap XM4 down even
  set laneVcp [ota_lane XM3 top]
  set laneGateP [ota_lane XM4 bottom]
  ota_gate XM3 top 8
  ota_gate XM4 bottom 8
  ota_metal3 1.0 21.6 $laneVcp
  ota_metal3 11.3 36.0 $laneGateP
  ota_tie_side XM3 left [ota_strap_height XM3 up]
  ota_tie_side XM4 right [ota_strap_height XM4 up]

  # p booster cascodes
  ota_strap XMC6 up odd 4.7 6.3
  ota_strap XMC6 down even 3.4 5.4
  ota_strap XMC7 up odd 7.5 10.6
  ota_strap XMC7 down even 7.5 11.7
  ota_gate XMC6 top 0
  ota_gate XMC7 top 0
  ota_tie_vertical XMC6 top 4.75 $railVdda
  ota_tie_vertical XMC7 top 7.35 $railVdda

  # n booster pair
  ota_strap XMA2 up odd 44.3 51.2
  ota_strap XMA3 up odd
  ota_strap XMA2 down even 44.3 46.7
  ota_strap XMA3 down even 48.3 52.0
  ota_gate XMA2 top 0
  ota_gate XMA3 bottom 1
  ota_metal3 42.9 45.4 [ota_lane XMA2 top]
  ota_metal3 41.7 50.1 [ota_lane XMA3 bottom]
  ota_tie_vertical XMA2 top 43.95 $railVdda
  ota_tie_vertical XMA3 top 51.0 $railVdda

  # n cascodes
  ota_strap XM5 up even
  ota_strap XM5 down odd
  ota_strap XM6 up even
  ota_strap XM6 down odd
  ota_gate XM5 bottom 6
  ota_gate XM6 top 6
  ota_metal3 [expr {$columnLeft - 0.5}] 41.8 [ota_lane XM5 bottom]
  ota_metal3 [expr {$columnRight - 0.5}] 42.9 [ota_lane XM6 top]

  # p booster input pair and tail
  ota_strap XMC1 up even 2.5 11.6
  ota_strap XMC2 up odd
  ota_strap XMC3 up odd
  ota_strap XMC1 down odd 4.2 4.8
  ota_strap XMC2 down even 5.8 7.9
  ota_strap XMC3 down even 9.8 10.45
  ota_gate XMC2 bottom 0
  ota_gate XMC1 top 0
  ota_gate XMC3 top 0
  ota_metal3 7.9 13.6 [ota_lane XMC2 bottom]
  ota_metal3 1.7 5.0 [ota_lane XMC1 top]
  ota_metal3 10.4 14.4 [ota_lane XMC3 top]

  # n booster folding and sinks
  ota_strap XMA4 up even 43.9 45.5
  ota_strap XMA6 up odd 45.2 47.95
  ota_strap XMA7 up odd 49.1 52.1
  ota_strap XMA5 up even 51.6 53.0
  ota_strap XMA4 down odd 43.9 45.3
  ota_strap XMA6 down even 46.8 47.8
  ota_strap XMA7 down even 49.15 50.2
  ota_strap XMA5 down odd 51.7 53.0
  ota_gate XMA4 top 0
  ota_gate XMA5 top 0
  ota_gate XMA6 top 0
  ota_gate XMA7 top 0
  ota_metal3 43.3 53.5 [ota_lane XMA4 top]
  ota_metal3 46.3 50.7 [ota_lane XMA6 top]

  # mirror
  ota_strap XM7 up odd 17.6 24.4
  ota_strap XM7 down even
  ota_strap XM8 up odd 32.0 38.8
  ota_strap XM8 down even
  ota_gate XM7 top 3
  ota_gate XM8 top 3
  set laneMirror [ota_lane XM7 top]
  ota_metal3 [expr {$columnLeft - 3.8}] [expr {$columnRight + 3.8}] $laneMirror

  # p booster loads
  ota_strap XMC8 up even 2.7 5.4
  ota_strap XMC9 up even 6.7 11.7
  ota_strap XMC8 down odd 2.7 9.4
  ota_strap XMC9 down odd
  ota_gate XMC8 top 0
  ota_gate XMC9 top 0
  ota_metal3 2.5 9.5 [ota_lane XMC8 top]

  # bias diode, gate joined to drain
  ota_strap XMB2 up even 43.4 45.8
  ota_strap XMB2 down odd 43.4 45.6
  ota_gate XMB2 top 0
  ota_rect metal3 43.4 [expr {$rowMirror + 0.12}] 45.8 [expr {[ota_lane XMB2 top] + 0.2}]
  set laneBias [ota_lane XM7 bottom]
  ota_metal3 1.7 44.0 $laneBias

  # replica_n, from the diode across XRN's source to XMB3's drain
  ota_strap XMB3 up even 46.67
  ota_strap XMB4 up even
  ota_strap XRN up even
  ota_gate XMB4 top 0
  ota_rect metal3 46.67 [expr {$rowMirror + 0.105}] 47.76 [expr {[ota_lane XMB4 top] + 0.2}]
  ota_strap XMB4 down odd
  ota_drop 47.65 [list [ota_strap_height XMB4 down] 0.6]

  # gate_n switch, gated from below since gate_n comes down over it
  ota_strap XRN down odd 49.3 50.3
  lassign [ota_gate XRN bottom 0] runbX runbY
  ota_stack $runbX $runbY via3 via4

  # replica source, vbp down the right edge from XMA1's gate lane
  ota_strap XMB3 down odd 53.17 55.6
  ota_rect metal3 53.8 [expr {[ota_strap_height XMB3 down] - 0.2}] 55.6 [expr {[ota_strap_height XMB3 down] + 0.2}]
  ota_via3 55.3 [ota_strap_height XMB3 down]
  ota_tie_side XMB3 right [ota_strap_height XMB3 down]
  lassign [ota_gate XMB3 top 0] x y
  ota_metal3 [expr {$x - 0.3}] 54.7 $y
  ota_drop 54.5 [list $y [ota_lane XMA1 top]]

  # gate_p switch, drain on the XMC9 strap and source back to the vcp pin under the bias lane
  ota_strap XRP up even 11.3
  ota_strap XRP down odd 12.4
  ota_drop 12.6 [list [ota_strap_height XRP down] 1.43]
  # thinner than a lane, as it runs between the vss rail and the bias lane
  ota_metal3 1.0 12.8 1.43 0.34
  ota_via3 1.2 1.43
  lassign [ota_gate XRP bottom 0] switchX switchY
  ota_stack $switchX $switchY via3 via4

  # the switches' unused upper gate stubs are under metal2 minimum area, so they are lengthened upwards
  foreach unit {XRP XRN} {
    set stub [ota_lane $unit top]
    ota_rect metal2 [expr {[ota_get $unit x] - 0.1}] [expr {$stub - 0.1}] [expr {[ota_get $unit x] + 0.1}] [expr {$stub + 0.6}]
  }

  # runb on metal5 over the vss straps, then up the right edge to its pin
  ota_rect metal5 [expr {$switchX - 0.2}] [expr {$runbY - 0.2}] [expr {$switchX + 0.2}] $switchY
  ota_rect metal5 [expr {$switchX - 0.2}] [expr {$runbY - 0.2}] 57.4 [expr {$runbY + 0.2}]
  ota_rect via4 57.1 [expr {$runbY - 0.1}] 57.3 [expr {$runbY + 0.1}]
  ota_rect metal4 57.0 [expr {$runbY - 0.2}] 57.4 $top

  # ring ties
  foreach {unit x} {XMC4 2.0 XMC5 9.0 XMB1 27.5 XMS 33.0 XMS 40.0 XMA9 44.76 XMA8 48.08 XMA1 53.0} {
    ota_tie_vertical $unit bottom $x $railVdda
  }
  foreach {unit x} {XM7 17.46 XM7 24.52 XM8 31.84 XM8 38.9 XMC8 2.35 XMC9 9.7 XMB2 45.72 XRP 12.83 XMB4 48.06 XRN 49.0} {
    ota_tie_vertical $unit bottom $x 0.5
  }

  # vertical wiring
  set tailSources [list [ota_strap_height XMT_1 up] [ota_strap_height XMT_2 up] [ota_strap_height XMT_3 up]]
  set tailDrains [list [ota_strap_height XMT_1 down] [ota_strap_height XMT_2 down] [ota_strap_height XMT_3 down]]
  set tailGates [list [ota_lane XMT_1 top] [ota_lane XMT_2 top] [ota_lane XMT_3 top]]
  set sourceStrap [ota_strap_height XMS up]
  set drainStrap [ota_strap_height XMS down]
  set gateLane [ota_lane XMS top]

  # vdda
  ota_drop 2.6 [concat $strapTail $tailSources $sourceStrap $railVdda] 0.6
  ota_drop 55.5 [concat $strapTail $tailSources $sourceStrap $railVdda] 1.0
  ota_rect metal4 55.0 0 56.0 $railVdda
  foreach x {8.6 19.0 33.5 46.0} {
    ota_drop $x [concat $tailSources $railVdda]
  }
  ota_drop 8.6 [list $sourceStrap $railVdda]
  ota_drop 19.0 [list $sourceStrap $railVdda]
  ota_drop 33.5 [list $sourceStrap $railVdda]

  # tail
  foreach x {11.0 22.0 27.2 42.0 49.0} {
    ota_drop $x [concat $strapTail $tailDrains]
  }

  # vbp down to its pin
  ota_drop 28.18 [concat $tailGates $gateLane]
  ota_rect metal4 27.98 0 28.38 $gateLane

  # pair drains to the cascodes
  foreach x {16.49 25.49} {ota_drop $x [list $strapUpperDiode [ota_strap_height XM3 up]]}
  foreach x {30.87 39.87} {ota_drop $x [list $strapUpperOut [ota_strap_height XM4 up]]}

  # inputs of the p booster
  ota_drop 13.4 [list [ota_lane XMC2 bottom] [ota_strap_height XM3 up]]
  ota_drop 14.2 [list [ota_lane XMC3 top] $strapUpperOut]

  # p booster folds and loads
  ota_drop 6.0 [list $drainStrap [ota_strap_height XMC6 up] [ota_strap_height XMC2 down]]
  ota_drop 10.2 [list $drainStrap [ota_strap_height XMC7 up] [ota_strap_height XMC3 down]]
  ota_drop 3.6 [list [ota_strap_height XMC6 down] [ota_strap_height XMC8 up] [ota_lane XMC8 top]]
  ota_drop 11.5 [list [ota_strap_height XMC7 down] $laneGateP [ota_strap_height XMC9 up]]
  ota_drop 4.5 [list [ota_strap_height XMC1 down] [ota_strap_height XMC8 down] 0.6]
  ota_drop 1.9 [list [ota_lane XMC1 top] $laneBias]

  # vcp down to its pin
  ota_drop 1.2 [list $laneVcp]
  ota_rect metal4 1.0 0 1.4 $laneVcp

  # mirror, cascode sources and outputs
  foreach x [list [expr {$columnLeft - 0.8}] [expr {$columnLeft + 0.8}]] {
    ota_drop $x [list [ota_strap_height XM3 down] [ota_strap_height XM5 up] $laneMirror]
  }
  ota_drop [expr {$columnLeft - 2.6}] [list [ota_strap_height XM5 down] [ota_strap_height XM7 up]]
  ota_drop [expr {$columnLeft + 2.6}] [list [ota_strap_height XM5 down] [ota_strap_height XM7 up] $upperLane]
  ota_drop [expr {$columnRight - 0.8}] [list [ota_strap_height XM4 down] [ota_strap_height XM6 up]]
  ota_drop [expr {$columnRight + 0.8}] [list [ota_strap_height XM4 down] [ota_strap_height XM6 up]]
  ota_drop [expr {$columnRight - 2.6}] [list [ota_strap_height XM6 down] [ota_strap_height XM8 up]]
  ota_drop [expr {$columnRight + 2.6}] [list [ota_strap_height XM6 down] [ota_strap_height XM8 up] $lowerLaneOne]
  foreach x [list [expr {$columnLeft - 1.7}] [expr {$columnLeft + 1.7}] [expr {$columnRight - 1.7}] [expr {$columnRight + 1.7}]] {
    ota_drop $x [list [ota_strap_height XM7 down] 0.6]
  }

  # out up to its pin
  ota_rect metal4 [expr {$columnRight + 0.6}] [ota_strap_height XM4 down] [expr {$columnRight + 1.0}] $top

  # n booster
  ota_metal3 23.4 43.3 $upperLane
  ota_drop 43.1 [list $upperLane [ota_lane XMA2 top]]
  ota_metal3 37.8 42.1 $lowerLaneOne
  ota_drop 41.9 [list $lowerLaneOne [ota_lane XMA3 bottom]]
  ota_drop 42.7 [list [ota_lane XM6 top] $lowerLaneTwo]
  ota_metal3 42.5 49.9 $lowerLaneTwo
  ota_drop 43.8 [list $lowerLaneTwo [ota_strap_height XMA9 down]]
  ota_drop 49.67 [list $lowerLaneTwo [ota_strap_height XMA7 down] [ota_strap_height XRN down]]
  ota_drop 41.6 [list [ota_lane XM5 bottom] $lowerLaneThree]
  ota_rect metal4 41.4 0 41.8 [ota_lane XM5 bottom]
  ota_metal3 41.4 48.7 $lowerLaneThree
  ota_drop 48.5 [list $lowerLaneThree [ota_lane XMA6 top]]
  ota_drop 47.0 [list [ota_strap_height XMA6 down] [ota_strap_height XMA8 down] [ota_lane XMA8 top]]
  ota_drop 51.0 [list [ota_strap_height XMA3 up] [ota_strap_height XMA1 down]]
  ota_drop 45.6 [list [ota_strap_height XMA6 up] [ota_strap_height XMA2 down]]
  ota_drop 51.8 [list [ota_strap_height XMA7 up] [ota_strap_height XMA3 down]]
  ota_drop 45.1 [list [ota_strap_height XMA4 down] [ota_strap_height XMB2 down] 0.6]
  ota_drop 52.38 [list [ota_strap_height XMA5 down] 0.6]

  # bias_n
  ota_drop 29.6 [list $drainStrap $laneBias]
  ota_drop 43.6 [list $laneBias [ota_strap_height XMB2 up] [ota_lane XMA4 top]]

  # compensation capacitor, top plate out on TopMetal1 to a landing on the gate_p column, bottom plate down to vss
  ota_rect metal6 6.6 8.18 12.32 9.82
  ota_rect metal5 11.19 8.69 11.81 9.31
  ota_rect via5 11.19 8.69 11.81 9.31
  ota_rect via4 11.4 8.9 11.6 9.1
  ota_rect metal5 4.2 4.6 4.8 5.6
  ota_rect via4 4.4 4.9 4.6 5.1

  # pins
  pin inp metal3 11.0 43.97 12.0 $top
  pin inn metal4 28.6 44.0 29.4 $top
  pin out metal4 [expr {$columnRight + 0.5}] 44.2 [expr {$columnRight + 1.1}] $top
  pin vss metal3 12.0 0 14.0 1.0
  pin vdda metal4 55.0 0 56.0 0.8
  pin vbp metal4 27.88 0 28.48 0.8
  pin vcp metal4 0.9 0 1.5 0.8
  pin vcn metal4 41.3 0 41.9 0.8
  pin runb metal4 56.9 44.4 57.5 $top
  pin vdda metal3 20.0 [expr {$railVdda - 0.55}] 22.0 [expr {$railVdda + 0.55}]
}

ota_draw
