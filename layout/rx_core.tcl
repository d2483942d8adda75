# radar_rx core layout: the squarer, the integrator and the comparator drawn from the kit's device generators,
# placed side by side as rx_core and wired by hand-placed paths.
# make layout runs it in Magic (magic -dnull -noconsole -rcfile <kit magicrc> layout/rx_core.tcl) and it writes
# build/layout/rx_core.gds; LAYOUT_CELLS may name one leaf to draw alone, for a leaf's own DRC and LVS.

random seed 1
units microns
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

# --- drawing helpers, all in um ------------------------------------------------------------------------------------

# place one device from the kit's generator with its lower-left corner at x y; orient is "" or any of
# sideways (mirrored left to right) and upsidedown
proc device {name type x y params {orient ""}} {
  set full [magic::gencell_defaults $type sg13g2 $params]
  set def ${type}_[magic::get_gencell_hash $full]
  if {[cellname list exists $def] == 0} {
    magic::gencell_makecell sg13g2::$type {*}$params
  }
  box values $x $y $x $y
  getcell $def
  identify $name
  foreach o $orient { $o }
  select cell $name
  box values {*}[select bbox]
  move to $x $y
  set ::orient($::cell,$name) $orient
  select clear
  set b [bbox_of $name]
  if {$type in {rppd rhigh}} { resistor_marks $type $b [dict get $params w] [dict get $params l] }
  return $b
}

# Magic writes rppd and rhigh without the EXTBlock layer (111/0) that makes them resistors, and rhigh without its
# nSD (7/0); both are drawn as the kit's own cells draw them, 0.2 um beside and 0.61 um beyond the body, in a cell
# of marks that finish reads back with 'gds readonly true', so that its layers go out unchanged
proc resistor_marks {type b w l} {
  lassign $b x0 y0 x1 y1
  set cx [expr {($x0 + $x1) / 2.0}]
  set cy [expr {($y0 + $y1) / 2.0}]
  set r [list [expr {$cx - $w/2.0 - 0.2}] [expr {$cy - $l/2.0 - 0.61}] [expr {$cx + $w/2.0 + 0.2}] [expr {$cy + $l/2.0 + 0.61}]]
  lappend ::marks($::cell) 111 $r
  if {$type eq "rhigh"} {
    lappend ::marks($::cell) 7 [list [expr {$cx - $w/2.0 - 0.18}] {*}[lrange $r 1 1] [expr {$cx + $w/2.0 + 0.18}] {*}[lrange $r 3 3]]
  }
}

# a GDS file of one cell of rectangles on layers {layer {x0 y0 x1 y1} ...}, in um, datatype 0, 1 nm units
proc write_marks {file name rects} {
  set record {{type data} { return [binary format S [expr {[string length $data] + 4}]]$type$data }}
  set str {{s} { if {[string length $s] % 2} { append s \0 }; return $s }}
  set g [apply $record \x00\x02 [binary format S 600]]
  append g [apply $record \x01\x02 [binary format S12 [lrepeat 12 0]]]
  append g [apply $record \x02\x06 [apply $str marks]]
  append g [apply $record \x03\x05 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A53]]
  append g [apply $record \x05\x02 [binary format S12 [lrepeat 12 0]]]
  append g [apply $record \x06\x06 [apply $str $name]]
  foreach {layer r} $rects {
    lassign [lmap v $r {expr {round($v * 1000)}}] x0 y0 x1 y1
    append g [apply $record \x08\x00 ""]
    append g [apply $record \x0d\x02 [binary format S $layer]]
    append g [apply $record \x0e\x02 [binary format S 0]]
    append g [apply $record \x10\x03 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
    append g [apply $record \x11\x00 ""]
  }
  append g [apply $record \x07\x00 ""]
  append g [apply $record \x04\x00 ""]
  set f [open $file wb]
  puts -nonewline $f $g
  close $f
}

# an instance's bounding box in the cell being drawn
proc bbox_of {name} {
  select cell $name
  set b [select bbox]
  select clear
  return $b
}

# the labels of a device cell, in the device's own coordinates, read once per generated cell with the cell's
# own bounding box (::cellbox)
proc labels_of {def} {
  if {[info exists ::labels($def)]} { return $::labels($def) }
  set here [cellname list self]
  load $def
  select top cell
  set ::cellbox($def) [select bbox]
  box values {*}$::cellbox($def)
  expand
  select area
  set found {}
  foreach lab [lsort -unique [lmap x [lindex [what -list] 1] {lindex $x 0}]] {
    findlabel $lab
    lassign [box values] x0 y0 x1 y1
    lappend found $lab [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
  }
  select clear
  load $here
  set ::labels($def) $found
  return $found
}

# where label lab of instance name sits in the cell being drawn (instances are unrotated, maybe mirrored)
proc pin_at {name lab} {
  set def [instance list celldef $name]
  if {$def eq ""} { error "no instance $name in $::cell" }
  set labs [labels_of $def]
  if {![dict exists $labs $lab]} { error "no label $lab in $name ($def): [dict keys $labs]" }
  lassign $::cellbox($def) cx0 cy0
  lassign [dict get $labs $lab] lx ly
  lassign [bbox_of $name] px0 py0 px1 py1
  set o $::orient($::cell,$name)
  set x [expr {"sideways" in $o ? $px1 - ($lx - $cx0) : $px0 + ($lx - $cx0)}]
  set y [expr {"upsidedown" in $o ? $py1 - ($ly - $cy0) : $py0 + ($ly - $cy0)}]
  return [list $x $y]
}

# a Manhattan path of width w on a layer through the points x0 y0 x1 y1 ..., squared off at both ends
proc draw_path {layer w args} {
  set h [expr {$w / 2.0}]
  foreach {x0 y0} [lrange $args 0 end-2] {x1 y1} [lrange $args 2 end] {
    if {$x1 eq ""} break
    box values [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
    paint $layer
  }
}

# a via stack at x y from metal a to metal b (1 to 5), each cut with its metals around it
proc draw_via {x y a b {size 0.26}} {
  set h [expr {$size / 2.0}]
  for {set m $a} {$m < $b} {incr m} {
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    paint via$m
  }
}

# a port: a patch of metal at x y in the cell being drawn, labelled
proc draw_port {name layer x y {dir inout} {size 0.3}} {
  set h [expr {$size / 2.0}]
  box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  paint $layer
  label $name FreeSans 0.2 0 0 0 c $layer
  port make
  port $name class $dir
}

# begin and end a cell
proc begin {name} {
  load $name -silent
  set ::cell $name
}
proc finish {} {
  if {[info exists ::marks($::cell)]} {
    write_marks $::cell.marks.gds ${::cell}_marks $::marks($::cell)
    gds readonly true
    gds read $::cell.marks.gds
    gds readonly false
    load $::cell
    box values 0 0 0 0
    getcell ${::cell}_marks
    identify marks
  }
  select top cell
  save $::cell
  gds write $::cell.gds
}

# --- leaves --------------------------------------------------------------------------------------------------------

# vias with the endcap the deck wants on every side, and enough metal between the cuts of a stack
proc squarer_via {x y a b} {
  for {set m $a} {$m < $b} {incr m} {
    draw_via $x $y $m [expr {$m + 1}] 0.29
    if {$m > $a} {
      squarer_rect metal$m [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.26}]
    }
  }
}

proc squarer_rect {layer x0 y0 x1 y1} {
  box values $x0 $y0 $x1 $y1
  paint $layer
}

# a tap ring on the centre line of the box, diffusion and Metal1 0.36 um wide
proc squarer_ring {x0 y0 x1 y1 diff cont} {
  foreach {a b c d} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
    squarer_rect $diff [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    squarer_rect metal1 [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
  }
  foreach y [list $y0 $y1] {
    squarer_rect $cont [expr {$x0 + 0.4}] [expr {$y - 0.08}] [expr {$x1 - 0.4}] [expr {$y + 0.08}]
  }
  foreach x [list $x0 $x1] {
    squarer_rect $cont [expr {$x - 0.08}] [expr {$y0 + 0.4}] [expr {$x + 0.08}] [expr {$y1 - 0.4}]
  }
}

# source and drain columns of a generated MOS, left to right as drawn from its first drain
proc squarer_columns {name nf pitch} {
  lassign [pin_at $name D0] x0
  set step [expr {"sideways" in $::orient($::cell,$name) ? -$pitch : $pitch}]
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x0 + $k * $step}] }
  return $cols
}

# a Metal2 riser from a device stripe to a Metal3 track
proc squarer_drop {x y0 y1} {
  draw_path metal2 0.2 $x $y0 $x $y1
  squarer_via $x $y1 2 3
}

# a resistor head that takes a via from above needs more Metal2 than the kit's stub
proc squarer_head {x y} {
  squarer_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
}

# a MIM top plate brought out on TopMetal1 and taken down to Metal4
proc squarer_top_plate {x y plate_x} {
  squarer_rect metal6 [expr {min($x, $plate_x) - 0.82}] [expr {$y - 0.82}] [expr {max($x, $plate_x) + 0.82}] [expr {$y + 0.82}]
  draw_via $x $y 5 6 0.62
  squarer_via $x $y 4 5
}

proc squarer {} {
  # a squarer.mag left by an earlier run would bring back empty device cells, so we draw afresh
  file delete -force squarer.mag
  begin squarer

  set width 83.0
  set height 75.6
  set xc 56.0

  # rails
  squarer_rect metal3 0 0 $width 2
  squarer_rect metal3 0 [expr {$height - 2}] $width $height
  set vss_y 1.0
  set vdd_y [expr {$height - 1.0}]

  # core rows
  set y_pair 51.0
  set y_q1 56.9
  set y_q2 62.95
  set mos {w 2 l 0.3 nf 5 botc 0 viagate 0 conn_gates 1 guard 0}
  set dummy {w 2 l 0.3 nf 2 botc 0 viagate 0 viasrc 0 viadrn 0 conn_gates 1 guard 0}
  set slots [list [expr {$xc - 8.9}] [expr {$xc - 4.2}] [expr {$xc + 0.5}] [expr {$xc + 5.2}]]
  set rows [list \
    pair $y_pair {M1a M2a M2b M1b} {{} {} sideways sideways} \
    q1 $y_q1 {M3a M4a M5a M6a} {{} {} sideways sideways} \
    q2 $y_q2 {M6b M5b M4b M3b} {{sideways upsidedown} {sideways upsidedown} upsidedown upsidedown}]
  # The upper quad row is mirrored against the lower one so that its drains fall between the lower row's drains,
  # and both rows reach the shared output tracks without a crossing.
  foreach {row y names orients} $rows {
    foreach name $names orient $orients x $slots {
      device $name sg13_lv_nmos $x $y $mos $orient
    }
    set flip [expr {$row eq "q2" ? "upsidedown" : ""}]
    device D${row}l sg13_lv_nmos [expr {$xc - 11.56}] $y $dummy $flip
    device D${row}r sg13_lv_nmos [expr {$xc + 9.9}] $y $dummy $flip
  }

  # guard ring, and the dummies shorted under a Metal1 sheet that ties them to it
  set ring_b [expr {$y_pair - 0.5}]
  set ring_t 72.75
  set ring_l [expr {$xc - 12.2}]
  set ring_r [expr {$xc + 24.4}]
  squarer_ring $ring_l $ring_b $ring_r $ring_t psd psc
  squarer_rect metal1 $ring_l $ring_b [expr {$xc - 9.9}] [expr {$y_q2 + 2.55}]
  squarer_rect metal1 [expr {$xc + 9.9}] $ring_b [expr {$xc + 11.56}] [expr {$y_q2 + 2.55}]

  # channel tracks
  # The gate tracks take the outer places of each channel, so that each has one neighbour and the two halves of a
  # gate pair sit apart.
  set t_gap [expr {$y_pair + 3.05}]
  set t_xn1 [expr {$y_pair + 3.85}]
  set t_xp1 [expr {$y_pair + 4.65}]
  set t_gan [expr {$y_pair + 5.45}]
  set t_gbp [expr {$y_q1 + 3.05}]
  set t_outn [expr {$y_q1 + 3.85}]
  set t_outp [expr {$y_q1 + 4.65}]
  set t_gbn [expr {$y_q1 + 5.45}]
  set t_xn3 [expr {$y_q2 + 3.05}]
  set t_xp3 [expr {$y_q2 + 3.85}]

  # The inner gates need only a short track, but all four run the full row so that each gate net sees the same load.
  foreach t [list $t_gan $t_gap $t_gbp $t_gbn] {
    draw_path metal3 0.3 [expr {$xc - 9.5}] $t [expr {$xc + 9.5}] $t
  }
  foreach t [list $t_outn $t_outp] {
    draw_path metal3 0.3 [expr {$xc - 9.0}] $t [expr {$width - 0.15}] $t
  }

  # gate rails out to the channels
  set gate_tracks [dict create pair [list $t_gap $t_gan] q1 [list $t_gbp $t_gbn] q2 [list $t_gbp $t_gbn]]
  foreach {row y names orients} $rows {
    set rail [expr {$row eq "q2" ? $y + 0.15 : $y + 2.4}]
    lassign [dict get $gate_tracks $row] t_outer t_inner
    set x1 [lindex $slots 0]
    set x4 [lindex $slots 3]
    draw_path metal1 0.16 [expr {$x1 - 0.5}] $rail [expr {$x1 + 0.3}] $rail
    draw_path metal1 0.16 [expr {$x4 + 3.4}] $rail [expr {$x4 + 4.2}] $rail
    draw_path metal1 0.16 [expr {$xc - 0.8}] $rail [expr {$xc + 0.8}] $rail
    foreach x [list [expr {$x1 - 0.5}] [expr {$x4 + 4.2}]] {
      squarer_via $x $rail 1 2
      squarer_drop $x $rail $t_outer
    }
    squarer_via $xc $rail 1 2
    squarer_drop $xc $rail $t_inner
  }

  # drains and sources to the channels
  set nets [dict create \
    pair {{xp xn xn xp} {vss vss vss vss}} \
    q1 {{outn outp outn outp} {xp xp xn xn}} \
    q2 {{outp outn outp outn} {xn xn xp xp}}]
  set up_tracks [dict create pair [dict create xp $t_xp1 xn $t_xn1] q1 [dict create outn $t_outn outp $t_outp] \
    q2 [dict create xn $t_xn3 xp $t_xp3]]
  set down_tracks [dict create q1 [dict create xp $t_xp1 xn $t_xn1] q2 [dict create outn $t_outn outp $t_outp]]
  foreach {row y names orients} $rows {
    lassign [dict get $nets $row] drains sources
    foreach name $names drain $drains source $sources {
      set k 0
      foreach x [squarer_columns $name 5 0.68] {
        set net [expr {$k % 2 ? $source : $drain}]
        set is_drain [expr {$k % 2 == 0}]
        if {$row eq "pair" && !$is_drain} {
          draw_path metal1 0.3 $x [expr {$y + 0.4}] $x $ring_b
        } elseif {$row eq "pair" || ($row eq "q1" && $is_drain) || ($row eq "q2" && !$is_drain)} {
          set top [expr {$row eq "q2" ? $y + 2.1 : $y + 2.0}]
          set track [dict get $up_tracks $row $net]
          squarer_drop $x $top $track
          lappend reach($track) $x
        } else {
          set bottom [expr {$row eq "q2" ? $y + 0.6 : $y + 0.4}]
          set track [dict get $down_tracks $row $net]
          squarer_drop $x $bottom $track
          lappend reach($track) $x
        }
        incr k
      }
    }
  }

  # tail nodes joined across the rows
  # The xp link sits at the right end and the xn link at the left, the ends where the upper row's own sources
  # for each net lie, so that every tail track stops at its last drop.
  foreach {x lower upper} [list [expr {$xc + 10.7}] $t_xp1 $t_xp3 [expr {$xc - 10.7}] $t_xn1 $t_xn3] {
    squarer_via $x $lower 2 3
    squarer_drop $x $lower $upper
    lappend reach($lower) $x
    lappend reach($upper) $x
  }
  foreach t [list $t_xn1 $t_xp1 $t_xn3 $t_xp3] {
    set xs [lsort -real $reach($t)]
    draw_path metal3 0.3 [expr {[lindex $xs 0] - 0.2}] $t [expr {[lindex $xs end] + 0.2}] $t
  }

  # loads, R5 on A and R6 on B in ABBAABBA, each a chain of four 20 um bars
  set y_load [expr {$y_pair + 0.3}]
  set bars {}
  for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xc + 13.3 + 1.4 * $i}]
    device RL$i rsil [expr {$x - 0.25}] $y_load {w 0.5 l 20 bar 0 guard 0}
    lappend bars $x
  }
  set lb [expr {$y_load + 0.15}]
  set lt [expr {$y_load + 20.55}]
  lassign $bars b0 b1 b2 b3 b4 b5 b6 b7
  foreach {xa xb} [list $b0 $b3 $b4 $b7] {
    foreach x [list $xa $xb] { squarer_head $x $lb; squarer_via $x $lb 2 3 }
    draw_path metal3 0.3 $xa $lb $xb $lb
  }
  draw_path metal2 0.3 $b1 $lb $b2 $lb
  draw_path metal2 0.3 $b5 $lb $b6 $lb
  draw_path metal2 0.3 $b3 $lt $b4 $lt
  foreach x [list $b2 $b5] { squarer_head $x $lt; squarer_via $x $lt 2 3 }
  draw_path metal3 0.3 $b2 $lt $b5 $lt
  foreach x [list $b0 $b1] {
    draw_path metal2 0.3 $x $lt $x $vdd_y
    squarer_via $x $vdd_y 2 3
  }
  foreach x [list $b6 $b7] t [list $t_outn $t_outp] {
    squarer_head $x $lt
    squarer_via $x $lt 2 4
    draw_path metal4 0.3 $x $lt $x $t
    squarer_via $x $t 3 4
  }

  # core ring to vss
  # The strap drops from the ring's right-hand corner, past the plates' edge, so that no gate plate sits over vss.
  foreach dy {0 0.6} {
    squarer_via $ring_r [expr {$ring_b + $dy}] 1 2
    squarer_via $ring_r [expr {$vss_y + $dy - 0.3}] 2 3
  }
  draw_path metal2 0.6 $ring_r [expr {$ring_b + 0.6}] $ring_r $vss_y

  # coupling caps and gate bias resistors, mirrored about the core's centre line
  set y_low 6.2
  set y_up 30.0
  set c_low [expr {$y_low + 9.6}]
  set c_up [expr {$y_up + 9.6}]
  device C1 cap_cmim [expr {$xc - 22.7}] $y_low {w 18 l 18}
  device C2 cap_cmim [expr {$xc + 3.5}] $y_low {w 18 l 18}
  device C3 cap_cmim [expr {$xc - 22.7}] $y_up {w 18 l 18}
  device C4 cap_cmim [expr {$xc + 3.5}] $y_up {w 18 l 18}
  set r_low [expr {$c_low - 9.93}]
  set r_up [expr {$c_up - 9.93}]
  device R1 rppd [expr {$xc - 1.0}] $r_low {w 0.5 l 19 bar 0 guard 0}
  device R2 rppd [expr {$xc + 0.5}] $r_low {w 0.5 l 19 bar 0 guard 0}
  device R3 rppd [expr {$xc - 2.5}] $r_up {w 0.5 l 19 bar 0 guard 0}
  device R4 rppd [expr {$xc + 2.0}] $r_up {w 0.5 l 19 bar 0 guard 0}
  set y_lg 26.8
  set y_ug 28.4
  foreach side {-1 1} {
    set x_gate_low [expr {$xc + 0.75 * $side}]
    set x_gate_up [expr {$xc + 2.25 * $side}]
    set x_tab [expr {$xc + 3.0 * $side}]

    # bottom plate tabs
    # Each gate leaves its plate at the corner nearest the core, and the lower resistors join theirs at the far
    # corner, so that no gate riser runs beside a plate.
    set tab_low_far [expr {$y_low + 0.5}]
    set tab_low [expr {$y_low + 18.7}]
    set tab_up [expr {$y_up + 18.7}]
    foreach y [list $tab_low_far $tab_low $tab_up] x_gate [list $x_gate_low $x_gate_low $x_gate_up] {
      squarer_rect metal5 [expr {$xc + 3.25 * $side - 0.55}] [expr {$y - 0.5}] [expr {$xc + 3.25 * $side + 0.55}] [expr {$y + 0.5}]
      squarer_via $x_tab $y 4 5
      draw_path metal4 0.3 $x_tab $y $x_gate $y
    }

    # lower row, lg to gap and gan
    set head_bottom [expr {$r_low + 0.19}]
    set head_top [expr {$r_low + 19.67}]
    squarer_head $x_gate_low $head_bottom
    squarer_via $x_gate_low $head_bottom 2 4
    squarer_head $x_gate_low $head_top
    squarer_via $x_gate_low $head_top 2 3
    draw_path metal3 0.3 $x_gate_low $head_top $x_gate_low $y_lg
    draw_path metal4 0.3 $x_gate_low $tab_low_far $x_gate_low $head_bottom
    set t_gate [expr {$side < 0 ? $t_gap : $t_gan}]
    draw_path metal4 0.3 $x_gate_low $tab_low $x_gate_low $t_gate
    squarer_via $x_gate_low $t_gate 3 4

    # upper row, ug to gbp and gbn
    set head_bottom [expr {$r_up + 0.19}]
    set head_top [expr {$r_up + 19.67}]
    squarer_head $x_gate_up $head_bottom
    squarer_via $x_gate_up $head_bottom 2 3
    draw_path metal3 0.3 $x_gate_up $head_bottom $x_gate_up $y_ug
    squarer_head $x_gate_up $head_top
    squarer_via $x_gate_up $head_top 2 4
    set t_gate [expr {$side < 0 ? $t_gbp : $t_gbn}]
    draw_path metal4 0.3 $x_gate_up $tab_up $x_gate_up $t_gate
    squarer_via $x_gate_up $t_gate 3 4
  }

  # inputs
  # ap and bp stop at the left-hand plates, so they run on Metal3 between the long Metal4 tracks of an and bn,
  # which keeps an and bn apart and bn off the vss rail's edge.
  set x_ap [expr {$xc - 16.0}]
  set x_an [expr {$xc + 16.0}]
  set x_bp [expr {$xc - 25.6}]
  set x_bn [expr {$xc + 25.6}]
  set y_plate [expr {$y_low + 1.3}]
  foreach {port y metal x} [list bn 2.55 4 $x_bn ap 3.45 3 $x_ap bp 4.6 3 $x_bp an 5.3 4 $x_an] {
    draw_port $port metal2 0.15 $y input
    draw_path metal2 0.3 0.15 $y 0.6 $y
    squarer_via 0.6 $y 2 $metal
    draw_path metal$metal 0.3 0.6 $y $x $y
  }

  # ap and an up into the lower plates from below
  foreach {x y metal} [list $x_ap 3.45 3 $x_an 5.3 4] {
    squarer_via $x $y $metal 5
    draw_via $x $y 5 6 0.62
    squarer_rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] $y_plate
  }

  # bp and bn up past the lower plates on Metal5
  foreach {x y metal plate_x} [list $x_bp 4.6 3 [expr {$xc - 21.1}] $x_bn 2.55 4 [expr {$xc + 21.1}]] {
    squarer_via $x $y $metal 5
    draw_path metal5 0.3 $x $y $x $c_up
    squarer_rect metal6 [expr {min($x, $plate_x) - 0.82}] [expr {$c_up - 0.82}] [expr {max($x, $plate_x) + 0.82}] [expr {$c_up + 0.82}]
    draw_via $x $c_up 5 6 0.62
  }

  # bias generator, M7 and M8 in an n-well ring
  set y_p 69.6
  device M7 sg13_lv_pmos 2.5 $y_p {w 2 l 1 nf 2 viagate 0 conn_gates 1 guard 0}
  device M8 sg13_lv_pmos 8.0 $y_p {w 2 l 1 nf 4 viagate 0 conn_gates 1 guard 0}
  squarer_rect nwell 1.32 [expr {$y_p - 1.13}] 15.68 73.42
  squarer_ring 1.9 [expr {$y_p - 0.55}] 15.1 [expr {$y_p + 3.24}] nsd nsc
  set y_lg_line [expr {$y_p - 1.2}]
  set x_ib 7.09
  set rail_p [expr {$y_p + 2.59}]
  draw_path metal1 0.16 5.8 $rail_p 8.6 $rail_p
  squarer_via $x_ib $rail_p 1 2
  draw_path metal2 0.2 $x_ib [expr {$y_p - 0.5}] $x_ib [expr {$height - 0.1}]
  draw_port ib_sq metal2 $x_ib [expr {$height - 2.2}] inout
  lassign [squarer_columns M7 2 1.38] d0 s1 d2
  foreach x [list $d0 $d2] { draw_path metal2 0.2 $x [expr {$y_p + 0.5}] $x [expr {$y_p - 0.5}] }
  draw_path metal2 0.2 $d0 [expr {$y_p - 0.5}] $x_ib [expr {$y_p - 0.5}]
  set sources [list $s1]
  set k 0
  foreach x [squarer_columns M8 4 1.38] {
    if {$k % 2} {
      lappend sources $x
    } else {
      squarer_drop $x [expr {$y_p + 0.5}] $y_lg_line
    }
    incr k
  }
  foreach x $sources {
    draw_path metal2 0.2 $x [expr {$y_p + 2.2}] $x $vdd_y
    squarer_via $x $vdd_y 2 3
  }
  foreach x {3.0 14.0} {
    squarer_via $x [expr {$y_p + 3.24}] 1 3
    draw_path metal3 0.3 $x [expr {$y_p + 3.24}] $x $vdd_y
  }

  # M9 and M10 in a substrate ring
  set y_n 64.2
  device M9 sg13_lv_nmos 2.5 $y_n {w 2 l 0.3 nf 1 botc 0 viagate 0 conn_gates 1 guard 0}
  device M10 sg13_lv_nmos 5.0 $y_n {w 2 l 1 nf 1 botc 0 viagate 0 conn_gates 1 guard 0}
  squarer_ring 1.8 [expr {$y_n - 0.5}] 7.4 [expr {$y_n + 3.0}] psd psc
  set rail_n [expr {$y_n + 2.4}]
  set x_gn 4.24
  draw_path metal1 0.16 3.0 $rail_n 5.6 $rail_n
  squarer_via $x_gn $rail_n 1 2
  squarer_drop $x_gn $rail_n $y_lg_line
  lassign [pin_at M9 D] x_d9
  lassign [pin_at M9 S] x_s9
  lassign [pin_at M10 D] x_d10
  lassign [pin_at M10 S] x_s10
  squarer_drop $x_d9 [expr {$y_n + 2.0}] $y_lg_line
  set y_ug_line [expr {$y_n - 1.2}]
  squarer_drop $x_d10 [expr {$y_n + 0.4}] $y_ug_line
  foreach x [list $x_s9 $x_s10] { draw_path metal1 0.3 $x [expr {$y_n + 0.4}] $x [expr {$y_n - 0.5}] }
  squarer_via 1.8 [expr {$y_n - 0.5}] 1 2
  draw_path metal2 0.3 1.8 [expr {$y_n - 0.5}] 1.8 $vss_y
  squarer_via 1.8 $vss_y 2 3

  # lg and ug lines
  set x_lg 26.0
  set x_ug 25.2
  draw_path metal3 0.3 $x_d9 $y_lg_line $x_lg $y_lg_line
  draw_path metal3 0.3 $x_d10 $y_ug_line $x_ug $y_ug_line
  squarer_via $x_lg $y_lg_line 2 3
  squarer_via $x_ug $y_ug_line 2 3
  draw_path metal2 0.3 $x_lg $y_lg_line $x_lg 16.8
  draw_path metal2 0.3 $x_ug $y_ug_line $x_ug $y_ug
  squarer_via $x_lg $y_lg 2 3
  squarer_via $x_ug $y_ug 2 3
  draw_path metal3 0.3 $x_lg $y_lg [expr {$xc + 23.0}] $y_lg
  draw_path metal3 0.3 $x_ug $y_ug [expr {$xc + 23.0}] $y_ug

  # R7 and the decoupling caps
  device C6 cap_cmim 1.0 6.2 {w 20 l 20}
  device C5 cap_cmim 1.0 28.6 {w 20 l 20}
  device R7 rppd 23.75 28.6 {w 0.5 l 20 bar 0 guard 0}
  squarer_top_plate $x_lg 16.8 11.6
  squarer_via $x_lg 16.8 2 5
  squarer_rect metal5 11.1 0.4 12.1 6.8
  squarer_via 11.6 $vss_y 3 5
  squarer_rect metal6 17.18 48.0 18.82 [expr {$height - 0.2}]
  draw_via 18.0 $vdd_y 5 6 0.62
  squarer_via 18.0 $vdd_y 3 5
  squarer_rect metal5 21.8 38.7 [expr {$x_ug + 0.3}] 39.7
  squarer_via $x_ug 39.2 2 5
  set r7_bottom [expr {28.6 + 0.19}]
  set r7_top [expr {28.6 + 20.67}]
  squarer_head 24.0 $r7_bottom
  draw_path metal2 0.3 24.0 $r7_bottom $x_ug $r7_bottom
  draw_path metal2 0.3 24.0 $r7_top 24.0 $vdd_y
  squarer_via 24.0 $vdd_y 2 3

  # outputs and supplies
  foreach port {outn outp} t [list $t_outn $t_outp] {
    squarer_via [expr {$width - 0.6}] $t 2 3
    draw_path metal2 0.3 [expr {$width - 0.6}] $t [expr {$width - 0.15}] $t
    draw_port $port metal2 [expr {$width - 0.15}] $t output
  }
  draw_port vdd metal3 [expr {$width / 2.0}] $vdd_y inout
  draw_port vss metal3 [expr {$width / 2.0}] $vss_y inout

  finish
}

# --- integrator helpers --------------------------------------------------------------------------------------------

array set integrator_pad_direction {1 v 2 v 3 h 4 v 5 h}

# Every metal of a stack gets a pad along its routing direction, because a bare 0.26 um stack fails the endcap
# and minimum-area rules (M2.c1, M2.d and the like). The list across names metals whose pad turns the other way.
proc integrator_via {x y a b {across {}}} {
  for {set m $a} {$m <= $b} {incr m} {
    if {($::integrator_pad_direction($m) eq "v") != ($m in $across)} {
      lassign {0.15 0.28} half_width half_height
    } else {
      lassign {0.28 0.15} half_width half_height
    }
    integrator_box metal$m [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
  }
  for {set m $a} {$m < $b} {incr m} {
    integrator_box via$m [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  }
}

proc integrator_box {layer x0 y0 x1 y1} {
  box values $x0 $y0 $x1 $y1
  paint $layer
}

# tap strip, n-well or substrate
proc integrator_tap {kind x0 y0 x1 y1} {
  set diffusion [expr {$kind eq "p" ? "nsd" : "psd"}]
  set contact [expr {$kind eq "p" ? "nsc" : "psc"}]
  integrator_box $diffusion $x0 $y0 $x1 $y1
  integrator_box $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  integrator_box metal1 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
}

# Rows stack upwards. Each holds its tap strip, its source and drain tracks, the devices and then the gate tracks.
proc integrator_rows {bottom specs} {
  foreach {name kind height gates drains gap} $specs {
    set tap [expr {$bottom + ($kind eq "p" ? 0.8 : 0.4)}]
    set y0 [expr {$tap + 0.9 + ($drains - 1) * 0.55 + 0.5}]
    set ::integrator_row($name) [list $y0 $height $kind $tap]
    set bottom [expr {$y0 + $height + 0.5 + ($gates - 1) * 0.55 + 0.28 + $gap}]
  }
  return $bottom
}

proc integrator_track_y {row channel index} {
  lassign $::integrator_row($row) y0 height
  if {$channel eq "g"} { return [expr {$y0 + $height + 0.5 + $index * 0.55}] }
  return [expr {$y0 - 0.5 - $index * 0.55}]
}

proc integrator_tap_y {row} { lindex $::integrator_row($row) 3 }

# tracks are drawn last, each over the span of its points
proc integrator_point {row channel index net x} {
  dict lappend ::integrator_tracks [list $row $channel $index $net] $x
}

# The generator's gate via strips sit 0.15 um from the drain strips (M2.b), so gates are contacted on Metal1 at
# the top only (viagate 0, botc 0) and taken up to their tracks from there. The stripes of a unit's bare net get
# no Metal2 and go down to their track on Metal1, and the other net keeps Metal2 on the lower third of its stripes
# only, where its drops leave; we use this to keep o's neighbours off its Metal2.
proc integrator_unit {row kind tap_net x drain_tracks gate_tracks spec} {
  lassign $spec device w l nf source drain gate orient bare
  lassign $::integrator_row($row) y0
  set tap [integrator_tap_y $row]
  set offset [expr {$kind eq "p" ? 0.46 : 0.15}]
  set active [expr {$kind eq "p" ? 0.31 : 0.18}]
  set pitch [expr {$l + 0.38}]
  set width [expr {2 * $offset + $nf * $pitch}]
  set type [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
  set name ${device}_[incr ::integrator_count]
  set params [list w $w l $l nf $nf conn_gates 1 viagate 0 botc 0]
  if {$bare eq $source} { lappend params viasrc 0 viadrn +30 }
  if {$bare eq $drain} { lappend params viadrn 0 viasrc +30 }
  device $name $type $x $y0 $params [expr {$orient eq "sideways" ? "sideways" : ""}]
  set flip [expr {$orient eq "sideways"}]

  # sources and drains
  for {set j 0} {$j <= $nf} {incr j} {
    set stripe_x [expr {$offset + $j * $pitch}]
    set stripe_x [expr {$flip ? $x + $width - $stripe_x : $x + $stripe_x}]
    set net [expr {$j % 2 ? $source : $drain}]
    if {$net eq $tap_net} {
      draw_path metal1 0.3 $stripe_x [expr {$y0 + $active + 0.3}] $stripe_x $tap
      continue
    }
    set index [dict get $drain_tracks $net]
    set track_y [integrator_track_y $row s $index]
    if {$net eq $bare} {
      draw_path metal1 0.3 $stripe_x [expr {$y0 + $active + 0.3}] $stripe_x $track_y
      integrator_via $stripe_x $track_y 1 3
    } else {
      draw_path metal2 0.2 $stripe_x [expr {$y0 + $active + 0.3}] $stripe_x $track_y
      integrator_via $stripe_x $track_y 2 3
    }
    integrator_point $row s $index $net $stripe_x
  }

  # gate, or for a dummy its tie to the outer stripe
  set gate_y [expr {$y0 + $active + $w + 0.22}]
  set gate_x [expr {$offset + 0.19 + $l / 2.0}]
  set gate_x [expr {$flip ? $x + $width - $gate_x : $x + $gate_x}]
  if {$gate eq $tap_net} {
    set stripe_x [expr {$flip ? $x + $width - $offset : $x + $offset}]
    integrator_box metal1 [expr {$stripe_x - 0.15}] [expr {$y0 + $active + $w - 0.3}] [expr {$stripe_x + 0.15}] [expr {$gate_y + 0.08}]
  } else {
    set index [dict get $gate_tracks $gate]
    set track_y [integrator_track_y $row g $index]
    draw_path metal1 0.2 $gate_x $gate_y $gate_x $track_y
    integrator_via $gate_x $track_y 1 3
    integrator_point $row g $index $gate $gate_x
  }
  return [expr {$x + $width}]
}

# a matched pair as five ABBA groups between two dummies
proc integrator_abba {left right dummy} {
  set units [list $dummy]
  foreach i {1 2 3 4 5} { lappend units $left $right $right $left }
  return [lappend units $dummy]
}

# units side by side over one tap strip, with the n-well for PMOS
proc integrator_group {row kind x drain_tracks gate_tracks units} {
  set gap [expr {$kind eq "p" ? 0.0 : 0.3}]
  set tap_net [expr {$kind eq "p" ? "vdd" : "vss"}]
  set x0 $x
  foreach unit $units {
    set x [expr {[integrator_unit $row $kind $tap_net $x $drain_tracks $gate_tracks $unit] + $gap}]
  }
  set x1 [expr {$x - $gap}]
  set tap [integrator_tap_y $row]
  integrator_tap $kind [expr {$x0 - 0.3}] [expr {$tap - 0.18}] [expr {$x1 + 0.3}] [expr {$tap + 0.18}]
  if {$kind eq "p"} {
    lassign $::integrator_row($row) y0 height
    integrator_box nwell [expr {$x0 - 0.6}] [expr {$tap - 0.6}] [expr {$x1 + 0.6}] [expr {$y0 + $height}]
  }
  return $x1
}

# A Metal4 trunk at x joins a net's tracks (ROW.s or ROW.g, with .INDEX where the net has two), the rails, and
# bare heights where a via stack already reaches Metal4.
proc integrator_trunk {net x ends} {
  set heights {}
  foreach end $ends {
    if {[string is double $end]} {
      lappend heights $end
      continue
    }
    if {$end in {vdd vss}} {
      set y [expr {$end eq "vdd" ? $::integrator_height - 1.0 : 1.0}]
      integrator_via $x $y 3 4
      lappend heights $y
      continue
    }
    lassign [split $end .] row channel index
    if {$index eq ""} {
      set found {}
      foreach key [dict keys $::integrator_tracks] {
        lassign $key key_row key_channel key_index key_net
        if {$key_row eq $row && $key_channel eq $channel && $key_net eq $net} { lappend found $key_index }
      }
      if {[llength [lsort -unique $found]] != 1} { error "trunk $net at $x: $end has tracks {$found}" }
      set index [lindex $found 0]
    }
    set y [integrator_track_y $row $channel $index]
    integrator_via $x $y 3 4
    integrator_point $row $channel $index $net $x
    lappend heights $y
  }
  set y0 [tcl::mathfunc::min {*}$heights]
  set y1 [tcl::mathfunc::max {*}$heights]
  foreach trunk $::integrator_trunks {
    lassign $trunk other other_x other_y0 other_y1
    if {$other ne $net && abs($other_x - $x) < 0.6 && $other_y0 < $y1 + 0.6 && $y0 < $other_y1 + 0.6} {
      error "trunk $net at $x meets $other at $other_x"
    }
  }
  lappend ::integrator_trunks [list $net $x $y0 $y1]
  draw_path metal4 0.3 $x $y0 $x $y1
}

proc integrator_draw_tracks {} {
  set spans {}
  dict for {key points} $::integrator_tracks {
    lassign $key row channel index net
    set x0 [expr {[tcl::mathfunc::min {*}$points] - 0.28}]
    set x1 [expr {[tcl::mathfunc::max {*}$points] + 0.28}]
    foreach span $spans {
      lassign $span other other_x0 other_x1
      if {[lrange $other 0 2] eq [lrange $key 0 2] && $other_x0 < $x1 + 0.3 && $x0 < $other_x1 + 0.3} {
        error "track $key ($x0 .. $x1) meets $other ($other_x0 .. $other_x1)"
      }
    }
    lappend spans [list $key $x0 $x1]
    set y [integrator_track_y $row $channel $index]
    draw_path metal3 0.3 $x0 $y $x1 $y
  }
}

# The Metal1 pad lies along the tap strip, because one across it notches against the source straps (M1.b).
# Wells and the substrate join the taps in extraction, so a tap that misses its rail still passes LVS.
proc integrator_tap_trunk {row x net} {
  set y [integrator_tap_y $row]
  integrator_via $x $y 1 4 {1}
  integrator_trunk $net $x [list $y $net]
}

# a MIM top plate out past its bottom plate and down through TopVia1 to Metal4; returns the Metal4 point
proc integrator_cap_top {bbox side {at ""}} {
  lassign $bbox x0 y0 x1 y1
  set center_x [expr {($x0 + $x1) / 2.0}]
  set center_y [expr {($y0 + $y1) / 2.0}]
  if {$at ne ""} { if {$side eq "up"} { set center_x $at } else { set center_y $at } }
  switch $side {
    up {
      integrator_box metal6 [expr {$center_x - 1.0}] [expr {$y1 - 3.0}] [expr {$center_x + 1.0}] [expr {$y1 + 2.4}]
      set point [list $center_x [expr {$y1 + 1.4}]]
    }
    left {
      integrator_box metal6 0.3 [expr {$center_y - 1.0}] [expr {$x0 + 3.0}] [expr {$center_y + 1.0}]
      set point [list 1.3 $center_y]
    }
    right {
      integrator_box metal6 [expr {$x1 - 3.0}] [expr {$center_y - 1.0}] [expr {$x1 + 2.4}] [expr {$center_y + 1.0}]
      set point [list [expr {$x1 + 1.4}] $center_y]
    }
  }
  lassign $point x y
  integrator_box metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
  draw_via $x $y 5 6 0.62
  integrator_via $x $y 4 5
  return $point
}

# Via4 keeps 0.81 um from the MIM (MIM.i), so the bottom plate is brought out on Metal5 first.
proc integrator_cap_bottom {bbox side at} {
  lassign $bbox x0 y0 x1 y1
  switch $side {
    down {
      integrator_box metal5 [expr {$at - 0.5}] 0.6 [expr {$at + 0.5}] [expr {$y0 + 0.5}]
      set point [list $at 1.0]
    }
    right {
      integrator_box metal5 [expr {$x1 - 0.5}] [expr {$at - 0.5}] [expr {$x1 + 1.2}] [expr {$at + 0.5}]
      set point [list [expr {$x1 + 0.7}] $at]
    }
    up {
      integrator_box metal5 [expr {$at - 0.5}] [expr {$y1 - 0.5}] [expr {$at + 0.5}] [expr {$y1 + 1.2}]
      set point [list $at [expr {$y1 + 0.7}]]
    }
  }
  integrator_via {*}$point 4 5
  return $point
}

proc integrator {} {
  begin integrator
  set ::integrator_tracks {}
  set ::integrator_trunks {}
  set ::integrator_count 0
  set width 281.0

  # cap row over the vss rail
  set c4 [device C4 cap_cmim 3.0 3.0 {w 26 l 26}]
  set c3 [device C3 cap_cmim 3.0 31.8 {w 26 l 26}]
  set c10 [device C10 cap_cmim 35.2 3.0 {w 46.5 l 46.5}]
  set c12 [device C12 cap_cmim 85.9 3.0 {w 23.2 l 23.2}]
  set c13 [device C13 cap_cmim 85.9 29.4 {w 11.6 l 11.6}]
  device R1a rppd 113.3 3.0 {w 0.5 l 20 bar 0}
  device R1b rppd 113.3 26.9 {w 0.5 l 20 bar 0}
  device R1c rppd 116.8 26.9 {w 0.5 l 20 bar 0}
  device R1d rppd 116.8 3.0 {w 0.5 l 20 bar 0}
  set c1 [device C1 cap_cmim 122.3 3.0 {w 23.2 l 23.2}]
  device R3 rppd 133.23 31.0 {w 0.5 l 10 bar 0}
  set c2 [device C2 cap_cmim 149.7 3.0 {w 36 l 36}]
  set c9 [device C9 cap_cmim 189.9 3.0 {w 26 l 26}]
  set c5 [device C5 cap_cmim 222.1 3.0 {w 45 l 45}]
  set c6 [device C6 cap_cmim 271.3 51.7 {w 6.5 l 6.5}]

  # device rows
  set ::integrator_row(C) [list 60.5 0 n 0]
  set top [integrator_rows 62.5 {
    N2 n 2.68 5 7 0.5
    N1 n 2.55 3 10 0.5
    P2 p 2.68 1 6 0.3
    P1 p 2.68 4 6 0
  }]
  set height [expr {round(($top + 2.4) * 10) / 10.0}]
  set ::integrator_height $height

  # input pair, then the bias and tail sources with M9 at their centre
  set left {M1 2 0.13 2 s1 dl gl}
  set right {M2 2 0.13 2 s2 dr gr}
  set dummy {dummy 2 0.13 2 vdd vdd vdd}
  set units [integrator_abba $left $right $dummy]
  integrator_group P1 p 5.0 {dl 0 s1 1 s2 2 dr 3} {gl 2 gr 0} $units

  set left {M10 2 0.5 4 vdd s1 ib_int}
  set right {M11 2 0.5 4 vdd s2 ib_int}
  set dummy {dummy 2 0.5 2 vdd vdd vdd}
  set units [list {M23 2 1 1 vdd vcp vcp} $dummy {M12 2 0.5 2 vdd vb ib_int} {M13 2 0.5 2 vdd vn ib_int} {M20 2 0.5 2 vdd vcn ib_int} $dummy]
  lappend units $left $right $right $left $left $right {M9 2 0.5 2 vdd ib_int ib_int}
  lappend units $right $left $left $right $right $left $dummy
  integrator_group P1 p 53.0 {vb 0 s1 1 s2 2 vn 3 vcp 4 ib_int 4 vcn 5} {ib_int 0 vcp 1} $units

  # Output mirror and its cascodes. Here and under the NMOS cascodes o takes the track next to the devices, with
  # the two beyond it left empty, and its stripes are the inner ones of each unit.
  set left {M6 2 0.2 4 vdd pl pm}
  set right {M7 2 0.2 4 vdd pc pm}
  set dummy {dummy 2 0.2 4 vdd vdd vdd}
  set units [integrator_abba $left $right $dummy]
  integrator_group P2 p 38.0 {pl 3 pc 4} {pm 0} $units
  set left {M38 2 0.2 4 pl pm vcp {} pm}
  set right {M25 2 0.2 4 o pc vcp {} pc}
  set units [integrator_abba $left $right $dummy]
  integrator_group P2 p 114.0 {o 0 pl 3 pc 4 pm 5} {vcp 0} $units

  # NMOS bias, cascodes and mirrors
  integrator_group N1 n 16.0 {vr 1 vn 2 vb 3 vcp 4 vcn 5} {vcn 0 vb 1 vn 2} {
    {M16 2 1 1 vr vb vb} {M17 2 1 1 vss vn vn} {M22 2 1 1 vss vcp vn} {M21 2 5 1 vss vcn vcn}
  }
  set dummy {dummy 2 0.3 4 vss vss vss}
  set units [list $dummy]
  foreach i {1 2 3} {
    lappend units {M35 2 0.3 4 nl dl vcn} {M36 2 0.3 4 nr dr vcn} {M37 2 0.3 4 nm pm vcn {} pm} {M24 2 0.3 4 o nc vcn {} nc}
    lappend units {M24 2 0.3 4 o nc vcn {} nc} {M37 2 0.3 4 nm pm vcn {} pm} {M36 2 0.3 4 nr dr vcn} {M35 2 0.3 4 nl dl vcn}
  }
  lappend units $dummy
  integrator_group N1 n 33.0 {o 0 pm 3 nl 4 nr 5 nm 6 nc 7 dl 8 dr 9} {vcn 0} $units

  set dummy {dummy 2 0.4 2 vss vss vss}
  set units [list $dummy]
  foreach i {1 2} {
    lappend units {M3 2 0.4 2 vss nl dl} {M4 2 0.4 2 vss nr dr} {M5 2 0.4 2 vss nm dl} {M8 2.05 0.4 2 vss nc dr}
    lappend units {M8 2.05 0.4 2 vss nc dr} {M5 2 0.4 2 vss nm dl} {M4 2 0.4 2 vss nr dr} {M3 2 0.4 2 vss nl dl}
  }
  lappend units $dummy
  integrator_group N1 n 121.5 {nl 4 nr 5 nm 6 nc 7} {dl 1 dr 2} $units

  # auto-zero switches, vrst follower, then the steering, dump and reset switches
  integrator_group N2 n 5.0 {gl 0 vaz 1 gr 2 o 4} {az 0 az_b 1} {
    {M26 1 0.13 1 gr vaz az {} vaz} {M28 0.5 0.13 1 gr gr az_b} {M29 0.5 0.13 1 gl gl az_b sideways}
    {M27 1 0.13 1 gl o az sideways o}
  }
  set units {}
  foreach i {1 2 3 4 5 6} { lappend units {M18 2 1 8 vrst vdd vb} }
  foreach i {1 2 3 4 5 6} { lappend units {M19 2 1 8 vss vrst vn} }
  integrator_group N2 n 72.0 {vdd 0 vrst 3} {vb 0 vn 1} $units
  # The PMOS group starts with its switches on o, so that o's track ends early, and the track between o and dx
  # stays empty. The first gate track is a vss shield, because the track next to the devices takes some 0.3 fF
  # more from o than the one beyond it and both phases must couple to o alike.
  integrator_group N2 n 248.0 {o 0 dx 2 vrst 3 dump 4 cz 5 vint 6} {gate 1 gate_b 2 rst 3 rst_b 4} {
    {M44 2 0.13 1 o cz rst {} o} {M42 2 0.13 2 vrst dump rst} {M40 2 0.13 2 dx dump rst_b} {M30 2 0.13 2 o dx gate_b {} dx}
    {M31 2 0.13 2 vint o gate sideways o} {M46 0.8 0.13 1 vint vint gate_b} {M33 1 0.13 1 vrst vint rst}
  }
  integrator_group N2 p 262.0 {o 0 dx 2 vrst 3 dump 4 cz 5 vint 6} {gate 1 gate_b 2 rst 3 rst_b 4} {
    {M45 2 0.13 1 o cz rst_b {} o} {M39 2 0.13 2 o dx gate {} dx} {M32 2 0.13 2 vint o gate_b sideways o}
    {M41 2 0.13 2 dx dump rst} {M34 1 0.13 1 vrst vint rst_b} {M43 2 0.13 2 vrst dump rst_b}
  }

  # Degeneration beside the NMOS bias. The row's tap strip stops short of R2's own ring, because overlapping
  # contact rows merge into bars that fail CntB.
  set tap [integrator_tap_y N1]
  device R2 rhigh 4.0 [expr {$tap - 0.46}] {w 8 l 1.2 bar 0}
  integrator_tap n 14.3 [expr {$tap - 0.18}] 217.26 [expr {$tap + 0.18}]
  integrator_box metal1 13.5 [expr {$tap - 0.15}] 14.5 [expr {$tap + 0.15}]
  set s1 [list 9.02 [expr {$tap - 0.46 + 2.93}]]
  set s2 [list 9.02 [expr {$tap - 0.46 + 1.17}]]
  integrator_via {*}$s1 2 4
  draw_path metal2 0.3 {*}$s2 11.0 [lindex $s2 1]
  integrator_via 11.0 [lindex $s2 1] 2 4

  # ring around the input pair, one n-well over both PMOS rows
  set ring [expr {$height - 1.3}]
  set bottom [expr {[integrator_tap_y P1] - 0.18}]
  integrator_tap p 3.9 $bottom 4.26 [expr {$ring + 0.18}]
  integrator_tap p 48.4 $bottom 48.76 [expr {$ring + 0.18}]
  integrator_tap p 3.9 [expr {$ring - 0.18}] 48.76 [expr {$ring + 0.18}]
  integrator_tap p 3.9 $bottom 127.64 [expr {$bottom + 0.36}]
  integrator_box nwell 3.3 [expr {[integrator_tap_y P2] - 0.6}] 186.2 [expr {$height - 0.6}]
  foreach x {10.0 25.0 40.0} { integrator_via $x $ring 1 3 }

  # rails
  integrator_box metal3 0 0 $width 2.0
  integrator_box metal3 0 [expr {$height - 2.0}] $width $height
  draw_port vdd metal3 [expr {$width / 2.0}] [expr {$height - 1.0}]
  draw_port vss metal3 [expr {$width / 2.0}] 1.0

  # cap plates
  foreach bbox [list $c3 $c4] name {inn inp} {
    lassign [integrator_cap_top $bbox left] x y
    integrator_via $x $y 2 4
    integrator_box metal2 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    draw_port $name metal2 0.15 $y input
  }
  # gr leaves C4 at its top edge and gl leaves C3 some 13 um up, which makes up for gl's longer gate risers on
  # the input pair and keeps the two within 1 fF
  integrator_cap_bottom $c3 right 45.0
  integrator_box metal5 29.7 29.5 33.8 30.5
  integrator_via 33.3 30.0 4 5
  set vb_c10 [integrator_cap_top $c10 up 58.44]
  set vb_c12 [integrator_cap_top $c12 right]
  set vaz_c13 [integrator_cap_top $c13 up]
  set vaz_c1 [integrator_cap_top $c1 up 134.5]
  set vrst_c2 [integrator_cap_top $c2 up 168.3]
  set cz_c9 [integrator_cap_top $c9 up 214.0]
  set dump_c5 [integrator_cap_top $c5 up 250.0]
  set vint_c6 [integrator_cap_top $c6 up]
  foreach {bbox xs} [list $c10 {40.0 59.0 78.0} $c1 {128.0 141.0} $c2 {155.0 175.0} $c9 {193.0 210.0} $c5 {230.0 260.0}] {
    foreach x $xs { integrator_via {*}[integrator_cap_bottom $bbox down $x] 3 5 }
  }
  integrator_box metal5 267.8 48.7 271.8 52.2
  integrator_box metal5 86.5 27.0 87.5 29.8
  set vdd_c13 [integrator_cap_bottom $c13 up 88.0]

  # R1 in four pieces in series, rings to vss
  draw_path metal2 0.3 114.57 24.73 114.57 28.07
  draw_path metal2 0.3 114.57 48.63 118.07 48.63
  draw_path metal2 0.3 118.07 28.07 118.07 24.73
  draw_path metal2 0.3 118.07 4.17 118.07 1.0
  integrator_via 118.07 1.0 2 3
  integrator_via 114.57 4.17 2 4
  foreach x {113.76 118.88} {
    draw_path metal1 0.3 $x 3.46 $x 1.0
    integrator_via $x 1.0 1 3
    draw_path metal1 0.3 $x 25.44 $x 27.36
  }

  # R3 over C1
  integrator_via 134.5 32.17 2 4
  draw_path metal2 0.3 134.5 42.73 137.0 42.73
  integrator_via 137.0 42.73 2 4
  draw_path metal1 0.3 133.69 31.46 132.0 31.46
  integrator_via 132.0 31.46 1 4
  integrator_trunk vss 132.0 {31.46 vss}

  # bias lines
  integrator_trunk ib_int 95.8 {P1.s P1.g}
  integrator_trunk vcp 53.46 {P1.s P1.g C.s.3}
  integrator_trunk vcp 20.11 {N1.s C.s.3}
  integrator_trunk vcp 113.0 {P1.g P2.g}
  integrator_trunk vb 58.44 [list P1.s C.s.0 [lindex $vb_c10 1]]
  integrator_trunk vb 16.15 {N1.s N1.g C.s.0}
  integrator_trunk vb 71.5 {N2.g C.s.0}
  integrator_trunk vb 111.7 [list C.s.0 [lindex $vb_c12 1]]
  integrator_trunk vn 61.12 {P1.s N2.g C.s.2}
  integrator_trunk vn 18.13 {N1.s N1.g C.s.2}
  integrator_trunk vcn 63.8 {P1.s N1.g}
  integrator_trunk vcn 22.09 {N1.s N1.g}
  integrator_trunk vr 17.4 {N1.s C.s.4}
  integrator_trunk vr 114.57 {4.17 C.s.4}

  # transconductor
  integrator_trunk s1 9.02 [list [lindex $s1 1] P1.s]
  integrator_trunk s2 11.0 [list [lindex $s2 1] P1.s]
  integrator_trunk dl 40.0 {P1.s N1.s}
  integrator_trunk dr 42.0 {P1.s N1.s}
  integrator_trunk dl 119.9 {N1.s N1.g}
  integrator_trunk dr 120.7 {N1.s N1.g}
  integrator_trunk gl 30.9 {45.0 P1.g N2.s}
  integrator_trunk gr 33.3 {30.0 P1.g N2.s}
  integrator_trunk pm 111.6 {P2.g P2.s N1.s}
  integrator_trunk o 12.0 {N2.s.4 N1.s}
  integrator_trunk o 115.5 {P2.s N1.s}
  # o crosses from the mirror to the switches on Metal5, well clear of the substrate
  set y [integrator_track_y P2 s 0]
  integrator_trunk o 187.0 {P2.s}
  integrator_via 187.0 $y 4 5
  draw_path metal5 0.3 187.0 $y 247.0 $y
  integrator_via 247.0 $y 4 5
  integrator_trunk o 247.0 [list $y N2.s.0]

  # stored levels and switched nodes
  integrator_trunk vaz 5.9 {N2.s C.s.1}
  integrator_trunk vaz [lindex $vaz_c13 0] [list [lindex $vaz_c13 1] C.s.1]
  integrator_trunk vaz 134.5 [list [lindex $vaz_c1 1] 32.17 C.s.1]
  integrator_trunk vrst 137.0 {42.73 N2.s}
  integrator_trunk vrst 168.3 [list [lindex $vrst_c2 1] N2.s]
  integrator_trunk cz 214.0 [list [lindex $cz_c9 1] N2.s]
  integrator_trunk dump 250.0 [list [lindex $dump_c5 1] N2.s]
  integrator_trunk vint [lindex $vint_c6 0] [list [lindex $vint_c6 1] N2.s]

  # supplies
  # The vss trunk at 216.0 also keeps cz apart from the clocks and ends the switches' shield track.
  integrator_trunk vdd 205.0 {N2.s vdd}
  integrator_trunk vdd 88.0 [list [lindex $vdd_c13 1] vdd]
  foreach x {6.0 20.0 36.0 70.0 88.0 106.0 126.0} { integrator_tap_trunk P1 $x vdd }
  foreach x {45.0 80.0 100.0 140.0 160.0 184.0} { integrator_tap_trunk P2 $x vdd }
  foreach x {50.0 84.4 140.0 160.0 200.0 216.0} { integrator_tap_trunk N1 $x vss }
  foreach x {76.0 150.5 195.0 253.0} { integrator_tap_trunk N2 $x vss }
  integrator_tap_trunk N2 266.0 vdd
  set y [integrator_track_y N2 g 0]
  integrator_via 216.0 $y 3 4
  foreach x {216.0 272.6} { integrator_point N2 g 0 vss $x }
  set y [integrator_tap_y N2]
  integrator_via 7.5 $y 1 4 {1}
  integrator_via 7.5 $tap 1 4 {1}
  integrator_trunk vss 7.5 [list $y $tap]

  # ports
  set y [integrator_track_y P1 g 0]
  integrator_box metal2 75.85 $y 76.15 $height
  integrator_via 76.0 $y 2 3
  integrator_point P1 g 0 ib_int 76.0
  draw_port ib_int metal2 76.0 [expr {$height - 2.2}] input
  # az and az_b rise at the left edge, clear of gl and gr
  foreach net {az az_b gate gate_b rst rst_b} x {0.5 1.9 217.3 218.1 218.9 219.7} {
    integrator_box metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 2.6
    integrator_via $x 2.6 2 4
    integrator_trunk $net $x {2.6 N2.g}
    draw_port $net metal2 $x 2.3 input
  }
  # A vss trunk between the clocks and C5 keeps the dump plate's edge off the nearest of them.
  integrator_trunk vss 220.7 {vss 50.0}
  foreach net {vint vrst} index {6 3} {
    set y [integrator_track_y N2 s $index]
    set x [expr {$width - 0.6}]
    integrator_point N2 s $index $net $x
    integrator_via $x $y 2 3
    integrator_box metal2 $x [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    draw_port $net metal2 [expr {$width - 0.15}] $y output
  }

  integrator_draw_tracks
  finish
}

# one generator device, with its label table and cell box kept for comparator_wire
proc comparator_device {name type x y params {orient ""}} {
  if {$type eq "rppd"} {
    set params [dict merge {bar 0} $params]
  } else {
    # Both gate contacts stay, with Metal1 only, so that the Metal2 legs may cross the far one. Drawing a single
    # contact pulls the tap ring in until pSD no longer covers the gate, and the farther ring costs only height.
    set params [dict merge {guard 1 conn_gates 1 topc 1 botc 1 viagate 0 diff_gate_space 0.3} $params]
  }
  set b [device $name $type $x $y $params $orient]
  set def ${type}_[magic::get_gencell_hash [magic::gencell_defaults $type sg13g2 $params]]
  labels_of $def
  set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
  set ::comparator_dev($name) [list $def $b $orient $nf [dict get $params w]]
  return $b
}

# pin_at from the box kept at placement, which saves a selection on each of the many lookups
proc comparator_pin {name lab} {
  lassign $::comparator_dev($name) def b orient
  lassign $::cellbox($def) cx0 cy0
  lassign [dict get $::labels($def) $lab] lx ly
  lassign $b px0 py0 px1 py1
  set x [expr {"sideways" in $orient ? $px1 - ($lx - $cx0) : $px0 + ($lx - $cx0)}]
  return [list $x [expr {$py0 + ($ly - $cy0)}]]
}

# source and drain columns of a MOS, drains on the even ones
proc comparator_columns {name term} {
  lassign $::comparator_dev($name) def b orient nf
  if {$nf == 1} { return [list [comparator_pin $name $term]] }
  lassign [comparator_pin $name D0] x0 y
  set pitch [expr {[lindex [comparator_pin $name S1] 0] - $x0}]
  set first [expr {$term eq "D" ? 0 : 1}]
  set found {}
  for {set k $first} {$k <= $nf} {incr k 2} { lappend found [list [expr {$x0 + $k * $pitch}] $y] }
  return $found
}

proc comparator_box {layer x0 y0 x1 y1} {
  box values [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
  paint $layer
}

# vias with the endcap enclosure that the deck asks for on the narrow side
proc comparator_via1 {x y} {
  draw_via $x $y 1 2
  comparator_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
  comparator_box metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}
proc comparator_via2 {x y} {
  draw_via $x $y 2 3
  comparator_box metal2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
}

proc comparator_mark {net x y} {
  if {$y == 1 || $y == $::comparator_top - 1} return
  lappend ::comparator_track([format %.2f $y],$net) $x
}

# gate bars of a MOS, the one facing y first, each with a Metal1 tab outward for area
proc comparator_bars {name y} {
  lassign [comparator_pin $name G] gx gy
  set yc [lindex [comparator_columns $name D] 0 1]
  set d [expr {abs($gy - $yc)}]
  set side [expr {$y > $yc ? 1 : -1}]
  set bars {}
  foreach s [list $side [expr {-$side}]] {
    set bar [expr {$yc + $s * $d}]
    comparator_box metal1 [expr {$gx - 0.13}] [expr {$bar - $s * 0.08}] [expr {$gx + 0.13}] [expr {$bar + $s * 0.295}]
    lappend bars [list $gx $bar $s]
  }
  return $bars
}

# a Metal2 drop from a terminal to the Metal3 track of its net at height y (a rail when y is 1 or the top rail)
proc comparator_wire {name term net y} {
  lassign $::comparator_dev($name) def b orient nf w
  set width 0.2
  switch -- $term {
    D - S {
      set points [comparator_columns $name $term]
      if {$w < 0.5} {
        # the kit's 0.3 um device has too little Metal1 on each side for M1.d, so we widen it away from the gate
        set gx [lindex [comparator_pin $name G] 0]
        foreach p $points {
          lassign $p x yc
          set out [expr {$x > $gx ? 0.45 : -0.45}]
          comparator_box metal1 [expr {$x - $out / 3.0}] [expr {$yc - 0.105}] [expr {$x + $out}] [expr {$yc + 0.105}]
        }
      }
    }
    G {
      lassign [lindex [comparator_bars $name $y] 0] gx bar s
      set via [expr {$bar + $s * 0.15}]
      draw_via $gx $via 1 2
      set points [list [list $gx $via]]
      set width 0.3
    }
    B {
      if {[string match rppd* $def]} {
        set ym [lindex [comparator_pin $name R2] 1]
      } else {
        set ym [lindex [comparator_columns $name D] 0 1]
      }
      set points [list [list [expr {[lindex $b 0] + 0.46}] $ym]]
      comparator_via1 {*}[lindex $points 0]
    }
    default { set points [list [comparator_pin $name $term]]; set width 0.3 }
  }
  foreach p $points {
    lassign $p x y0
    draw_path metal2 $width $x $y0 $x $y
    comparator_via2 $x $y
    comparator_mark $net $x $y
  }
}

# a dummy MOS with gate, source, drain and ring on one net, its columns under one Metal2 slab down to the track
proc comparator_dummy {name net y} {
  set columns [lsort -real -index 0 [concat [comparator_columns $name D] [comparator_columns $name S]]]
  lassign [lindex $columns 0] x0 yc
  set x1 [lindex $columns end 0]
  lassign [lindex [comparator_bars $name $y] 0] gx bar s
  draw_via $gx [expr {$bar + $s * 0.15}] 1 2
  comparator_box metal2 [expr {$x0 - 0.1}] $yc [expr {$x1 + 0.1}] $y
  foreach x [list $x0 $x1] {
    comparator_via2 $x $y
    comparator_mark $net $x $y
  }
  comparator_wire $name B $net $y
}

# a Metal4 riser joining the tracks of one net at x
proc comparator_link {net x args} {
  foreach y $args {
    draw_via $x $y 3 4
    comparator_mark $net $x $y
  }
  set y0 [tcl::mathfunc::min {*}$args]
  set y1 [tcl::mathfunc::max {*}$args]
  draw_path metal4 0.3 $x $y0 $x $y1
  lappend ::comparator_links [list $net $x $y0 $y1]
}

# Metal3 tracks from their marks, refusing two nets that would touch
proc comparator_tracks {} {
  set spans {}
  foreach key [array names ::comparator_track] {
    lassign [split $key ,] y net
    set xs $::comparator_track($key)
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 0.5)}]
    draw_path metal3 0.3 $x0 $y $x1 $y
    lappend spans [list $net $y $x0 $x1]
  }
  foreach a $spans {
    foreach b $spans {
      lassign $a na ya a0 a1
      lassign $b nb yb b0 b1
      if {$na ne $nb && abs($ya - $yb) < 0.55 && $a0 < $b1 + 0.55 && $b0 < $a1 + 0.55} {
        error "tracks $na and $nb touch near $a0 $ya"
      }
    }
  }
  foreach a $::comparator_links {
    foreach b $::comparator_links {
      lassign $a na xa a0 a1
      lassign $b nb xb b0 b1
      if {$na ne $nb && abs($xa - $xb) < 0.55 && $a0 < $b1 + 0.55 && $b0 < $a1 + 0.55} {
        error "links $na and $nb touch near $xa $a0"
      }
    }
  }
}

proc comparator {} {
  begin comparator
  array unset ::comparator_track
  set ::comparator_links {}
  set top 88.0
  set width 148.3
  set ::comparator_top $top
  set rail [expr {$top - 1}]
  set pmos sg13_lv_pmos
  set nmos sg13_lv_nmos

  # rails
  box values 0 0 $width 2
  paint metal3
  box values 0 [expr {$top - 2}] $width $top
  paint metal3

  # first stage bias
  comparator_device MB $pmos 2.0 79.74 {w 2 l 1 nf 4}
  comparator_device MT1 $pmos 9.46 79.74 {w 2 l 1 nf 10}
  foreach name {MB MT1} {
    comparator_wire $name S vdd $rail
    comparator_wire $name B vdd $rail
    comparator_wire $name G ib_cmp 79.19
  }
  comparator_wire MB D ib_cmp 84.85
  comparator_wire MT1 D tail1 85.45

  # first input pair, ABBA between dummies
  set half {w 2.5 l 0.5 nf 8}
  set dummy {w 2.5 l 0.5 nf 2}
  comparator_device DA1 $pmos 2.0 72.38 $dummy
  comparator_device MA1a $pmos 5.70 72.38 $half
  comparator_device MA2a $pmos 14.68 72.38 $half
  comparator_device MA2b $pmos 23.66 72.38 $half sideways
  comparator_device MA1b $pmos 32.64 72.38 $half sideways
  comparator_device DA2 $pmos 41.62 72.38 $dummy sideways
  comparator_dummy DA1 tail1 71.83
  comparator_dummy DA2 tail1 71.83
  foreach {name gate gy drain dy} {
    MA1a vinp 78.59 casc_n 71.23  MA1b vinp 78.59 casc_n 71.23
    MA2a vinn 77.99 casc_p 70.63  MA2b vinn 77.99 casc_p 70.63
  } {
    comparator_wire $name S tail1 71.83
    comparator_wire $name B tail1 71.83
    comparator_wire $name G $gate $gy
    comparator_wire $name D $drain $dy
  }

  # cascodes, a mirrored pair under the input pair
  set cascode {w 2.5 l 0.5 nf 8}
  comparator_device MC1 $pmos 14.68 63.22 $cascode
  comparator_device MC2 $pmos 23.66 63.22 $cascode sideways
  foreach {name source sy drain dy} {MC1 casc_n 71.23 first_n 70.03 MC2 casc_p 70.63 first_p 69.43} {
    comparator_wire $name S $source $sy
    comparator_wire $name D $drain $dy
    comparator_wire $name G vss 62.67
    comparator_wire $name B vdd 68.83
  }

  # first stage loads between dummy strips
  set load {w 1 l 54}
  comparator_device RD1 rppd 47.5 3.0 $load
  comparator_device R1 rppd 50.54 3.0 $load
  comparator_device R2 rppd 53.58 3.0 $load
  comparator_device RD2 rppd 56.62 3.0 $load
  comparator_wire R1 R1 first_n 70.03
  comparator_wire R2 R1 first_p 69.43

  # first stage links
  comparator_link ib_cmp 1.6 79.19 84.85
  comparator_link tail1 46.0 85.45 71.83
  comparator_link vdd 46.6 68.83 $rail
  comparator_link vss 14.0 62.67 1
  comparator_link first_n 60.2 70.03 77.99
  comparator_link first_p 60.8 69.43 78.59

  # second stage bias
  comparator_device MT2 $pmos 62.0 79.74 {w 2 l 1 nf 10}
  comparator_wire MT2 S vdd $rail
  comparator_wire MT2 B vdd $rail
  comparator_wire MT2 G ib_cmp 79.19
  comparator_wire MT2 D tail2 85.45

  # second input pair, ABBA between dummies
  set half {w 2 l 0.5 nf 4}
  set dummy {w 2 l 0.5 nf 2}
  comparator_device DB1 $pmos 62.0 72.88 $dummy
  comparator_device MA3a $pmos 65.70 72.88 $half
  comparator_device MA4a $pmos 71.16 72.88 $half
  comparator_device MA4b $pmos 76.62 72.88 $half sideways
  comparator_device MA3b $pmos 82.08 72.88 $half sideways
  comparator_device DB2 $pmos 87.54 72.88 $dummy sideways
  comparator_dummy DB1 tail2 72.33
  comparator_dummy DB2 tail2 72.33
  foreach {name gate gy drain dy} {
    MA3a first_p 78.59 pre_n 71.73  MA3b first_p 78.59 pre_n 71.73
    MA4a first_n 77.99 pre_p 71.13  MA4b first_n 77.99 pre_p 71.13
  } {
    comparator_wire $name S tail2 72.33
    comparator_wire $name B tail2 72.33
    comparator_wire $name G $gate $gy
    comparator_wire $name D $drain $dy
  }

  # second stage loads
  set load {w 1 l 77}
  comparator_device RD3 rppd 93.0 3.0 $load
  comparator_device R3 rppd 96.04 3.0 $load
  comparator_device R4 rppd 99.08 3.0 $load
  comparator_device RD4 rppd 102.12 3.0 $load
  comparator_wire R3 R1 pre_n 71.73
  comparator_wire R4 R1 pre_p 71.13

  # resistor ends and rings to vss, dummy strips with both ends on vss
  foreach name {RD1 R1 R2 RD2 RD3 R3 R4 RD4} {
    comparator_wire $name R2 vss 1
    comparator_wire $name B vss 1
  }
  foreach name {RD1 RD2 RD3 RD4} {
    draw_path metal2 0.3 {*}[comparator_pin $name R1] {*}[comparator_pin $name R2]
  }

  # second stage links
  comparator_link tail2 91.8 85.45 72.33
  comparator_link pre_n 103.0 71.73 77.39
  comparator_link pre_p 103.6 71.13 77.99

  # clock inverter and latch tail
  comparator_device MCP $pmos 108.0 79.74 {w 2 l 0.13 nf 1}
  comparator_device MT $pmos 110.45 79.74 {w 2 l 0.13 nf 2}
  comparator_wire MCP D clk_b 84.85
  comparator_wire MCP G clk 79.19
  comparator_wire MT D tail 85.45
  comparator_wire MT G clk_b 78.59
  foreach name {MCP MT} {
    comparator_wire $name S vdd $rail
    comparator_wire $name B vdd $rail
  }

  # latch input pair, ABBA between dummies, centred on the latch
  set half {w 2 l 0.13 nf 1}
  comparator_device DC1 $pmos 111.65 72.28 $half
  comparator_device MINPa $pmos 114.1 72.28 $half
  comparator_device MINNa $pmos 116.55 72.28 $half
  comparator_device MINNb $pmos 119.0 72.28 $half sideways
  comparator_device MINPb $pmos 121.45 72.28 $half sideways
  comparator_device DC2 $pmos 123.9 72.28 $half sideways
  comparator_dummy DC1 vdd 69.93
  comparator_dummy DC2 vdd 69.93
  foreach {name gate gy drain dy} {
    MINPa pre_p 77.99 xp 71.13  MINPb pre_p 77.99 xp 71.13
    MINNa pre_n 77.39 xn 70.53  MINNb pre_n 77.39 xn 70.53
  } {
    comparator_wire $name S tail 71.73
    comparator_wire $name B vdd 69.93
    comparator_wire $name G $gate $gy
    comparator_wire $name D $drain $dy
  }

  # latch pmos, mirrored about the latch centre line
  comparator_device MLP1 $pmos 116.55 63.62 {w 2 l 0.13 nf 1}
  comparator_device MLP2 $pmos 119.0 63.62 {w 2 l 0.13 nf 1} sideways
  foreach {name source sy drain dy gate gy} {MLP1 xp 71.13 outn 69.33 outp 63.07 MLP2 xn 70.53 outp 68.73 outn 62.47} {
    comparator_wire $name S $source $sy
    comparator_wire $name D $drain $dy
    comparator_wire $name G $gate $gy
    comparator_wire $name B vdd 69.93
  }

  # latch nmos and resets mirrored the same way, with the inverter's nmos at the left
  # the resets' ring sits 0.3 um farther out, to leave room for the Metal1 that comparator_wire adds
  set reset {w 0.3 l 0.13 nf 1 diff_tap_space 0.51}
  comparator_device MCN $nmos 108.0 57.16 {w 1 l 0.13 nf 1}
  comparator_device MRX1 $nmos 110.45 57.86 $reset
  comparator_device MRO1 $nmos 113.5 57.86 $reset
  comparator_device MLN1 $nmos 116.55 56.16 {w 2 l 0.13 nf 1}
  comparator_device MLN2 $nmos 119.0 56.16 {w 2 l 0.13 nf 1} sideways
  comparator_device MRO2 $nmos 121.45 57.86 $reset sideways
  comparator_device MRX2 $nmos 124.5 57.86 $reset sideways
  foreach {name drain dy gate gy} {
    MCN clk_b 53.21 clk 61.27
    MRX1 xp 55.61 clk_b 61.87  MRX2 xn 55.01 clk_b 61.87
    MRO1 outn 54.41 clk_b 61.87  MRO2 outp 53.81 clk_b 61.87
    MLN1 outn 54.41 outp 63.07  MLN2 outp 53.81 outn 62.47
  } {
    comparator_wire $name D $drain $dy
    comparator_wire $name G $gate $gy
    comparator_wire $name S vss 1
    comparator_wire $name B vss 1
  }

  # latch links
  comparator_link clk 104.6 2.6 79.19 61.27
  comparator_link clk_b 105.2 84.85 78.59 61.87 53.21
  comparator_link tail 105.8 85.45 71.73
  comparator_link xp 106.4 71.13 55.61
  comparator_link xn 107.0 70.53 55.01
  comparator_link vdd 107.6 69.93 $rail
  comparator_link outp 128.2 78.99 68.73 63.07 53.81
  comparator_link outn 128.8 78.39 69.33 62.47 54.41

  # set-reset latch, pmos over nmos with the gates between
  set x 129.8
  foreach {p n} {MIP1 MIN1 MIP2 MIN2 MSP1 MSN1 MSP2 MSN2 MSP3 MSN3 MSP4 MSN4} {
    set nw [expr {[string match MIN* $n] ? 0.5 : 1}]
    comparator_device $p $pmos $x 79.54 {w 1 l 0.13 nf 1}
    comparator_device $n $nmos $x [expr {75.44 - $nw - 2.56}] [list w $nw l 0.13 nf 1]
    set x [expr {$x + 2.45}]
  }
  set high {set_b 83.65 reset_b 84.25 dout 84.85 dout_b 85.45}
  set gates {outp 78.99 outn 78.39 set_b 77.79 dout_b 77.19 reset_b 76.59 dout 75.99}
  set low {set_b 71.33 reset_b 70.73 dout 70.13 dout_b 69.53 sn1 68.93 sn2 68.33}
  foreach {p drain gate} {MIP1 set_b outp MIP2 reset_b outn MSP1 dout set_b MSP2 dout dout_b MSP3 dout_b reset_b MSP4 dout_b dout} {
    comparator_wire $p D $drain [dict get $high $drain]
    comparator_wire $p G $gate [dict get $gates $gate]
    comparator_wire $p S vdd $rail
    comparator_wire $p B vdd $rail
  }
  foreach {n drain gate source} {
    MIN1 set_b outp vss  MIN2 reset_b outn vss
    MSN1 dout set_b sn1  MSN2 sn1 dout_b vss
    MSN3 dout_b reset_b sn2  MSN4 sn2 dout vss
  } {
    comparator_wire $n D $drain [dict get $low $drain]
    comparator_wire $n G $gate [dict get $gates $gate]
    comparator_wire $n S $source [expr {$source eq "vss" ? 1 : [dict get $low $source]}]
    comparator_wire $n B vss 1
  }
  set x 145.1
  foreach net {set_b reset_b dout dout_b} {
    comparator_link $net $x [dict get $high $net] [dict get $gates $net] [dict get $low $net]
    set x [expr {$x + 0.6}]
  }

  # ports
  foreach {net y} {vinp 78.59 vinn 77.99} {
    draw_path metal2 0.3 0.15 $y 1.0 $y
    comparator_via2 1.0 $y
    comparator_mark $net 1.0 $y
    draw_port $net metal2 0.15 $y input
  }
  draw_path metal2 0.3 1.0 [expr {$top - 0.15}] 1.0 84.85
  comparator_via2 1.0 84.85
  comparator_mark ib_cmp 1.0 84.85
  draw_port ib_cmp metal2 1.0 [expr {$top - 0.15}] input
  draw_path metal2 0.3 104.3 0.15 104.3 2.6
  comparator_via2 104.3 2.6
  comparator_mark clk 104.3 2.6
  draw_port clk metal2 104.3 0.15 input
  foreach {net y} {dout 70.13 dout_b 69.53} {
    comparator_via2 147.5 $y
    comparator_mark $net 147.5 $y
    draw_path metal2 0.3 147.5 $y [expr {$width - 0.15}] $y
    draw_port $net metal2 [expr {$width - 0.15}] $y output
  }
  draw_port vdd metal3 [expr {$width / 2}] $rail inout
  draw_port vss metal3 [expr {$width / 2}] 1 inout

  comparator_tracks
  finish
}

# --- rx_core -------------------------------------------------------------------------------------------------------

# a leaf placed as an instance, its lower-left corner at x 0
proc leaf {name x} {
  box values $x 0 $x 0
  getcell $name
  identify x$name
  set ::orient(rx_core,x$name) ""
  return [bbox_of x$name]
}

# a two-layer connection between two Metal2 stubs: Metal2 along each stub's row, Metal3 up or down at x
proc jog {from to x {width 0.3}} {
  lassign $from x0 y0
  lassign $to x1 y1
  draw_path metal2 $width $x0 $y0 $x $y0
  draw_via $x $y0 2 3 0.4
  draw_path metal3 $width $x $y0 $x $y1
  draw_via $x $y1 2 3 0.4
  draw_path metal2 $width $x $y1 $x1 $y1
}

# a stub taken straight out through the edge at y on Metal4, starting from Metal2 at turn, clear of the leaf's
# own rails, with the port there
proc out_vertical {name at turn y} {
  lassign $at x y0
  if {$turn != $y0} { draw_path metal2 0.3 $x $y0 $x $turn }
  draw_via $x $turn 2 4 0.4
  draw_path metal4 0.5 $x $turn $x $y
  draw_port $name metal4 $x $y
}

# Magic writes a generated resistor's pSD as a ring without the body once the leaf above it has been loaded
# again, which EXTB.c and the resistor's doping both refuse, so rx_core is drawn in a Magic of its own from the
# leaves' GDS, read with 'gds readonly true' and written back unchanged
proc rx_core {} {
  gds readonly true
  foreach name {squarer integrator comparator} {
    gds read $name.gds
  }
  gds readonly false
  begin rx_core
  set gap 12

  # placement, signal flow left to right, all on the vss row
  lassign [leaf squarer 0] - - squarer_right squarer_top
  set integrator_left [expr {$squarer_right + $gap}]
  lassign [leaf integrator $integrator_left] - - integrator_right integrator_top
  set comparator_left [expr {$integrator_right + $gap}]
  lassign [leaf comparator $comparator_left] - - comparator_right comparator_top
  set top [expr {max($squarer_top, $integrator_top, $comparator_top) + 4}]
  set bottom -4

  # supplies: the vss rails meet across each gap, the vdd rails step up or down inside it
  draw_path metal3 2 [expr {$squarer_right - 1}] 1 [expr {$comparator_left + 1}] 1
  foreach {left right gap_left} [list squarer integrator $squarer_right integrator comparator $integrator_right] {
    lassign [pin_at x$left vdd] - y0
    lassign [pin_at x$right vdd] - y1
    set x [expr {$gap_left + $gap - 2}]
    draw_path metal3 2 [expr {$gap_left - 1}] $y0 $x $y0 $x $y1 [expr {$gap_left + $gap + 1}] $y1
  }
  draw_port vss metal3 1 1
  draw_port vdd metal3 {*}[pin_at xsquarer vdd]

  # squarer inputs out through the left edge
  foreach name {ap an bp bn} {
    lassign [pin_at xsquarer $name] x y
    draw_path metal2 0.3 $x $y -3 $y
    draw_port $name metal2 -3 $y
  }

  # squarer to integrator, each half with its own jog
  jog [pin_at xsquarer outp] [pin_at xintegrator inp] [expr {$squarer_right + 4}]
  jog [pin_at xsquarer outn] [pin_at xintegrator inn] [expr {$squarer_right + 7}]

  # vint short to the comparator; vrst and vth out through the bottom on Metal4
  jog [pin_at xintegrator vint] [pin_at xcomparator vinp] [expr {$integrator_right + 4}]
  lassign [pin_at xintegrator vint] x y
  draw_port vint metal2 [expr {$integrator_right + 2}] $y
  lassign [pin_at xintegrator vrst] x y
  draw_path metal2 0.3 $x $y [expr {$integrator_right + 2}] $y
  out_vertical vrst [list [expr {$integrator_right + 2}] $y] $y $bottom
  lassign [pin_at xcomparator vinn] x y
  draw_path metal2 0.3 $x $y [expr {$integrator_right + 8}] $y
  out_vertical vth [list [expr {$integrator_right + 8}] $y] $y $bottom

  # switch phases and strobe down through the vss rail on Metal2
  foreach {cell pin name} {integrator az az integrator az_b az_b integrator rst rst integrator rst_b rst_b
                          integrator gate gate integrator gate_b gate_b comparator clk strobe} {
    lassign [pin_at x$cell $pin] x y
    draw_path metal2 0.3 $x $y $x $bottom
    draw_port $name metal2 $x $bottom
  }

  # decisions out through the right edge
  foreach name {dout dout_b} {
    lassign [pin_at xcomparator $name] x y
    draw_path metal2 0.3 $x $y [expr {$comparator_right + 3}] $y
    draw_port $name metal2 [expr {$comparator_right + 3}] $y
  }

  # bias currents up over the vdd rails on Metal4
  foreach {cell name} {squarer ib_sq integrator ib_int comparator ib_cmp} {
    out_vertical $name [pin_at x$cell $name] [expr {[lindex [bbox_of x$cell] 3] + 1.5}] $top
  }
  finish
}

# a Tcl error must fail make, which Magic's own exit status would not show
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "squarer integrator comparator rx_core"}]
if {[catch { foreach c $cells { $c } } err]} {
  puts stderr "layout: $err"
  exit 1
}
quit -noprompt
