# Tests of the loop opening and Tian's loop-gain measurement

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop_break.tcl]

# decks and logs go to a scratch folder of the build
set scratch [file join $here .. build tests]
file mkdir $scratch

set multiplier {* two cells
.subckt other a b
r1 a b 1k
.ends other
.subckt bias ib_lna ib_sq ib_int vdd vss
xmp1 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xmn2 pg ng nr vss sg13_lv_nmos w=8u
+ l=1u ng=4 m=1
xmo1 ib_lna ng vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends bias
}

test open-known {the gate of xmn2 moves to loop_load, and ng and loop_load become ports} -body {
    loop_break::open_terminal $multiplier bias xmn2 1 ng
} -result {.subckt bias_open ib_lna ib_sq ib_int vdd vss ng loop_load
xmp1 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xmn2 pg loop_load nr vss sg13_lv_nmos w=8u l=1u ng=4 m=1
xmo1 ib_lna ng vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends bias_open}

test open-wrong-net {a terminal on another net fails} -body {
    loop_break::open_terminal $multiplier bias xmn2 0 ng
} -returnCodes error -result {xmn2 terminal 0 is on pg, not ng}

test open-missing-device {a device that is not there fails} -body {
    loop_break::open_terminal $multiplier bias xmn9 1 ng
} -returnCodes error -result {bias has 0 devices named xmn9}

test open-missing-subcircuit {a subcircuit that is not there fails} -body {
    loop_break::open_terminal $multiplier beta xmn2 1 ng
} -returnCodes error -result {the netlist has no .subckt beta}

# Tian's method on a loop with a known answer, T = gm R / (1 + j f / fp)
proc ideal_loop {sign} {
    global here scratch
    set deck [file join $scratch ideal_loop_$sign.sp]
    set stream [open [file join $here cases ideal_loop.sp] r]
    set circuit [read $stream]
    close $stream
    if {$sign eq "negative"} {
        set circuit [string map {"gforward 0 drive" "gforward drive 0"} $circuit]
    }
    set stream [open $deck w]
    puts $stream $circuit
    puts $stream ".control\nset tian_drive = drive\nset tian_from = 1k\nset tian_to = 100meg\n.endc"
    puts $stream ".include [file join $here .. benches tian.spice]\n.control"
    puts $stream "meas ac gain_dc find loop_magnitude at=1k\nmeas ac gain_pole find loop_magnitude at=1.5915meg"
    puts $stream "meas ac gain_max max loop_magnitude\n.endc\n.end"
    close $stream
    set values [loop_break::run $deck {gain_dc gain_pole gain_max}]
    return [list [format %.3f [dict get $values gain_dc]] [format %.3f [dict get $values gain_pole]] [format %.3f [dict get $values gain_max]]]
}

test tian-positive {positive feedback of 0.5 reads 0.5 at DC and 0.354 at the pole} -body {
    ideal_loop positive
} -result {0.500 0.354 0.500}

test tian-negative {negative feedback of 0.5 reads the same magnitudes} -body {
    ideal_loop negative
} -result {0.500 0.354 0.500}

test run-missing-measure {a measure that a deck does not print fails} -body {
    set deck [file join $scratch empty.sp]
    set stream [open $deck w]
    puts $stream "empty\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end"
    close $stream
    loop_break::run $deck {gain_dc}
} -returnCodes error -match glob -result {*has no value for gain_dc}

cleanupTests
