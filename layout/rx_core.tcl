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

proc integrator {} {
  begin integrator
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
  if {![info exists ::comparator_defbox($def)]} {
    set here [cellname list self]
    load $def
    select top cell
    set ::comparator_defbox($def) [select bbox]
    select clear
    load $here
    labels_of $def
  }
  set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
  set ::comparator_dev($name) [list $def $b $orient $nf [dict get $params w]]
  return $b
}

# pin_at reads the labels through a reload of the cell, after which instance lookups fail, so we keep our own table
proc comparator_pin {name lab} {
  lassign $::comparator_dev($name) def b orient
  lassign $::comparator_defbox($def) cx0 cy0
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
