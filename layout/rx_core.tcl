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

# the labels of a device cell, in the device's own coordinates, read once per generated cell
proc labels_of {def} {
  if {[info exists ::labels($def)]} { return $::labels($def) }
  set here [cellname list self]
  load $def
  select top cell
  box values {*}[select bbox]
  expand
  select area
  set found {}
  foreach lab [lsort -unique [lmap x [lindex [what -list] 1] {lindex $x 0}]] {
    findlabel $lab
    lassign [box values] x y
    lappend found $lab [list $x $y]
  }
  load $here
  set ::labels($def) $found
  return $found
}

# where label lab of instance name sits in the cell being drawn (instances are unrotated, maybe mirrored)
proc pin_at {name lab} {
  set def [instance list celldef $name]
  set here [cellname list self]
  load $def
  select top cell
  lassign [select bbox] cx0 cy0 cx1 cy1
  load $here
  set labs [labels_of $def]
  if {![dict exists $labs $lab]} { error "no label $lab in $name ($def): [dict keys $labs]" }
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
  set ::last_path [lrange $args end-1 end]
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

proc squarer {} {
  begin squarer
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
# the top only (viagate 0, botc 0) and taken up to their tracks from there.
proc integrator_unit {row kind tap_net x drain_tracks gate_tracks spec} {
  lassign $spec device w l nf source drain gate orient
  lassign $::integrator_row($row) y0
  set tap [integrator_tap_y $row]
  set offset [expr {$kind eq "p" ? 0.46 : 0.15}]
  set active [expr {$kind eq "p" ? 0.31 : 0.18}]
  set pitch [expr {$l + 0.38}]
  set width [expr {2 * $offset + $nf * $pitch}]
  set type [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
  set name ${device}_[incr ::integrator_count]
  device $name $type $x $y0 [list w $w l $l nf $nf conn_gates 1 viagate 0 botc 0] [expr {$orient eq "sideways" ? "sideways" : ""}]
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
    draw_path metal2 0.2 $stripe_x [expr {$y0 + $active + 0.3}] $stripe_x $track_y
    integrator_via $stripe_x $track_y 2 3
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
    N2 n 2.68 4 6 0.5
    N1 n 2.55 3 10 0.5
    P2 p 2.68 1 5 0.3
    P1 p 2.68 3 6 0
  }]
  set height [expr {round(($top + 2.4) * 10) / 10.0}]
  set ::integrator_height $height

  # input pair, then the bias and tail sources with M9 at their centre
  set left {M1 2 0.13 2 s1 dl gl}
  set right {M2 2 0.13 2 s2 dr gr}
  set dummy {dummy 2 0.13 2 vdd vdd vdd}
  set units [list $dummy]
  foreach i {1 2 3 4 5} { lappend units $left $right $right $left }
  lappend units $dummy
  integrator_group P1 p 5.0 {dl 0 s1 1 s2 2 dr 3} {gl 0 gr 2} $units

  set left {M10 2 0.5 4 vdd s1 ib_int}
  set right {M11 2 0.5 4 vdd s2 ib_int}
  set dummy {dummy 2 0.5 2 vdd vdd vdd}
  set units [list {M23 2 1 1 vdd vcp vcp} $dummy {M12 2 0.5 2 vdd vb ib_int} {M13 2 0.5 2 vdd vn ib_int} {M20 2 0.5 2 vdd vcn ib_int} $dummy]
  lappend units $left $right $right $left $left $right {M9 2 0.5 2 vdd ib_int ib_int}
  lappend units $right $left $left $right $right $left $dummy
  integrator_group P1 p 53.0 {vb 0 s1 1 s2 2 vn 3 vcp 4 ib_int 4 vcn 5} {ib_int 0 vcp 1} $units

  # output mirror and its cascodes
  set left {M6 2 0.2 4 vdd pl pm}
  set right {M7 2 0.2 4 vdd pc pm}
  set dummy {dummy 2 0.2 4 vdd vdd vdd}
  set units [list $dummy]
  foreach i {1 2 3 4 5} { lappend units $left $right $right $left }
  lappend units $dummy
  integrator_group P2 p 38.0 {pl 0 pc 1} {pm 0} $units
  set left {M38 2 0.2 4 pl pm vcp}
  set right {M25 2 0.2 4 pc o vcp}
  set units [list $dummy]
  foreach i {1 2 3 4 5} { lappend units $left $right $right $left }
  lappend units $dummy
  integrator_group P2 p 114.0 {pl 0 pc 1 pm 2 o 4} {vcp 0} $units

  # NMOS bias, cascodes and mirrors
  integrator_group N1 n 16.0 {vb 0 vr 1 vn 2 vcp 4 vcn 5} {vcn 0 vb 1 vn 2} {
    {M16 2 1 1 vr vb vb} {M17 2 1 1 vss vn vn} {M22 2 1 1 vss vcp vn} {M21 2 5 1 vss vcn vcn}
  }
  set dummy {dummy 2 0.3 4 vss vss vss}
  set units [list $dummy]
  foreach i {1 2 3} {
    lappend units {M35 2 0.3 4 nl dl vcn} {M36 2 0.3 4 nr dr vcn} {M37 2 0.3 4 nm pm vcn} {M24 2 0.3 4 nc o vcn}
    lappend units {M24 2 0.3 4 nc o vcn} {M37 2 0.3 4 nm pm vcn} {M36 2 0.3 4 nr dr vcn} {M35 2 0.3 4 nl dl vcn}
  }
  lappend units $dummy
  integrator_group N1 n 33.0 {dl 0 pm 1 dr 2 nl 4 nr 5 nm 6 nc 7 o 9} {vcn 0} $units

  # M8 takes 2.045 um fingers, the grid's nearest to 32.75u over 16.
  set dummy {dummy 2 0.8 4 vss vss vss}
  set units [list $dummy]
  foreach i {1 2} {
    lappend units {M3 2 0.8 4 vss nl dl} {M4 2 0.8 4 vss nr dr} {M5 2 0.8 4 vss nm dl} {M8 2.045 0.8 4 vss nc dr}
    lappend units {M8 2.045 0.8 4 vss nc dr} {M5 2 0.8 4 vss nm dl} {M4 2 0.8 4 vss nr dr} {M3 2 0.8 4 vss nl dl}
  }
  lappend units $dummy
  integrator_group N1 n 121.5 {nl 4 nr 5 nm 6 nc 7} {dl 1 dr 2} $units

  # auto-zero switches, vrst follower, then the steering, dump and reset switches
  integrator_group N2 n 5.0 {gr 0 vaz 1 gl 2 o 4} {az 0 az_b 1} {
    {M26 1 0.13 1 gr vaz az} {M28 0.5 0.13 1 gr gr az_b} {M29 0.5 0.13 1 gl gl az_b sideways} {M27 1 0.13 1 gl o az sideways}
  }
  set units {}
  foreach i {1 2 3 4 5 6} { lappend units {M18 2 1 8 vrst vdd vb} }
  foreach i {1 2 3 4 5 6} { lappend units {M19 2 1 8 vss vrst vn} }
  integrator_group N2 n 72.0 {vdd 0 vrst 3} {vb 0 vn 1} $units
  integrator_group N2 n 248.0 {o 0 dx 1 dump 2 vrst 3 cz 4 vint 5} {gate 0 gate_b 1 rst 2 rst_b 3} {
    {M44 2 0.13 1 o cz rst} {M40 2 0.13 2 dx dump rst_b} {M42 2 0.13 2 vrst dump rst} {M30 2 0.13 2 dx o gate_b}
    {M31 2 0.13 2 vint o gate sideways} {M46 0.8 0.13 1 vint vint gate_b} {M33 1 0.13 1 vrst vint rst}
  }
  integrator_group N2 p 262.0 {o 0 dx 1 dump 2 vrst 3 cz 4 vint 5} {gate 0 gate_b 1 rst 2 rst_b 3} {
    {M34 1 0.13 1 vrst vint rst_b} {M32 2 0.13 2 vint o gate_b sideways} {M39 2 0.13 2 dx o gate}
    {M41 2 0.13 2 dx dump rst} {M43 2 0.13 2 vrst dump rst_b} {M45 2 0.13 1 o cz rst_b}
  }

  # Degeneration beside the NMOS bias. The row's tap strip stops short of R2's own ring, because overlapping
  # contact rows merge into bars that fail CntB.
  set tap [integrator_tap_y N1]
  device R2 rhigh 4.0 [expr {$tap - 0.46}] {w 8 l 2.4 bar 0}
  integrator_tap n 14.3 [expr {$tap - 0.18}] 217.26 [expr {$tap + 0.18}]
  integrator_box metal1 13.5 [expr {$tap - 0.15}] 14.5 [expr {$tap + 0.15}]
  set s1 [list 9.02 [expr {$tap - 0.46 + 4.13}]]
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
  integrator_cap_bottom $c3 right 45.0
  integrator_box metal5 29.7 15.5 33.2 16.5
  integrator_via 32.7 16.0 4 5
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
  integrator_trunk gr 32.7 {16.0 P1.g N2.s}
  integrator_trunk pm 111.6 {P2.g P2.s N1.s}
  integrator_trunk o 36.5 {N2.s.4 N1.s}
  integrator_trunk o 115.5 {P2.s N1.s}
  integrator_trunk o 217.3 {N1.s N2.s.0}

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
  # The vss trunks at 31.8, 33.6 and 216.0 also keep gl, gr and cz apart from each other and from the clocks.
  integrator_trunk vdd 205.0 {N2.s vdd}
  integrator_trunk vdd 88.0 [list [lindex $vdd_c13 1] vdd]
  foreach x {6.0 20.0 36.0 70.0 88.0 106.0 126.0} { integrator_tap_trunk P1 $x vdd }
  foreach x {45.0 80.0 100.0 140.0 160.0 184.0} { integrator_tap_trunk P2 $x vdd }
  foreach x {31.8 33.6 50.0 84.4 140.0 160.0 200.0 216.0} { integrator_tap_trunk N1 $x vss }
  foreach x {76.0 150.5 195.0 253.0} { integrator_tap_trunk N2 $x vss }
  integrator_tap_trunk N2 266.0 vdd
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
  foreach net {az az_b gate gate_b rst rst_b} x {34.5 35.4 218.3 219.1 219.9 220.7} {
    integrator_box metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 2.6
    integrator_via $x 2.6 2 4
    integrator_trunk $net $x {2.6 N2.g}
    draw_port $net metal2 $x 2.3 input
  }
  foreach net {vint vrst} index {5 3} {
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

proc comparator {} {
  begin comparator
  finish
}

# --- rx_core -------------------------------------------------------------------------------------------------------

proc rx_core {} {
  begin rx_core
  finish
}

# a Tcl error must fail make, which Magic's own exit status would not show
set cells [expr {[info exists env(LAYOUT_CELLS)] ? $env(LAYOUT_CELLS) : "squarer integrator comparator rx_core"}]
if {[catch { foreach c $cells { $c } } err]} {
  puts stderr "layout: $err"
  exit 1
}
quit -noprompt
