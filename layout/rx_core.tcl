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

proc comparator {} {
  begin comparator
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
proc jog {from to x} {
  lassign $from x0 y0
  lassign $to x1 y1
  draw_path metal2 0.5 $x0 $y0 $x $y0
  draw_via $x $y0 2 3
  draw_path metal3 0.5 $x $y0 $x $y1
  draw_via $x $y1 2 3
  draw_path metal2 0.5 $x $y1 $x1 $y1
}

# a stub taken on Metal4 straight out through the edge at y, with the port there
proc out_vertical {name at y} {
  lassign $at x y0
  draw_via $x $y0 2 4
  draw_path metal4 0.5 $x $y0 $x $y
  draw_port $name metal4 $x $y
}

proc rx_core {} {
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
    draw_path metal2 0.5 $x $y -3 $y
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
  draw_path metal2 0.5 $x $y [expr {$integrator_right + 2}] $y
  out_vertical vrst [list [expr {$integrator_right + 2}] $y] $bottom
  lassign [pin_at xcomparator vinn] x y
  draw_path metal2 0.5 $x $y [expr {$integrator_right + 8}] $y
  out_vertical vth [list [expr {$integrator_right + 8}] $y] $bottom

  # switch phases and strobe down through the vss rail on Metal2
  foreach {cell pin name} {integrator az az integrator az_b az_b integrator rst rst integrator rst_b rst_b
                          integrator gate gate integrator gate_b gate_b comparator clk strobe} {
    lassign [pin_at x$cell $pin] x y
    draw_path metal2 0.5 $x $y $x $bottom
    draw_port $name metal2 $x $bottom
  }

  # decisions out through the right edge
  foreach name {dout dout_b} {
    lassign [pin_at xcomparator $name] x y
    draw_path metal2 0.5 $x $y [expr {$comparator_right + 3}] $y
    draw_port $name metal2 [expr {$comparator_right + 3}] $y
  }

  # bias currents up over the vdd rails on Metal4
  foreach {cell name} {squarer ib_sq integrator ib_int comparator ib_cmp} {
    out_vertical $name [pin_at x$cell $name] $top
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
