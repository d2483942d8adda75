# Tests of the finger merge of the extracted core

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]

proc case {name} {
    set stream [open [file join $::here cases $name] r]
    set lines [split [string trimright [read $stream] "\n"] "\n"]
    close $stream
    return $lines
}

test merge-known {three fingers, one drawn the other way round, become one device; the other length stays apart} -body {
    lsearch -all -inline -regexp [merge [case fingers.spice]] {sg13_lv_nmos}
} -result {{X0 d1 g1 s vss sg13_lv_nmos w=6u l=0.3u ng=3 ad=2.04p as=1.14p pd=14.04u ps=7.14u pre_layout=0} {X4 d1 g1 s vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u pre_layout=0}}

test merge-other-lines {the dummy goes, the capacitors stay, the devices sit before .ends} -body {
    set merged [merge [case fingers.spice]]
    list [lsearch -all $merged {X3 *}] [lindex $merged end-3] [lindex $merged end-2] [lindex $merged end]
} -result {{} {C0 d1 vss 1.5f} {X0 d1 g1 s vss sg13_lv_nmos w=6u l=0.3u ng=3 ad=2.04p as=1.14p pd=14.04u ps=7.14u pre_layout=0} {.ends pair}}

test merge-continued {a parameter on a continuation line is read} -body {
    lindex [merge {{.subckt a d g s b} {X0 d g s b sg13_lv_pmos ad=1p pd=1u as=1p ps=1u} {+ w=1u l=0.13u} {.ends a}}] 1
} -result {X0 d g s b sg13_lv_pmos w=1u l=0.13u ng=1 ad=1p as=1p pd=1u ps=1u}

test merge-again {a merged netlist merged again keeps its finger count} -body {
    lindex [merge [merge [case fingers.spice]]] end-2
} -result {X0 d1 g1 s vss sg13_lv_nmos w=6u l=0.3u ng=3 ad=2.04p as=1.14p pd=14.04u ps=7.14u pre_layout=0}

test merge-garbled {a parameter that is not key=value fails} -body {
    merge {{.subckt a d g s b} {X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u junk} {.ends a}}
} -returnCodes error -match glob -result {unparsed parameter 'junk'*}

test merge-missing {a device with no width fails, and so does a netlist with no .ends} -body {
    list [catch {merge {{X0 d g s b sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u} {.ends a}}} one] $one \
        [catch {merge {{X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u}}} two] $two
} -result {1 {no w in: X0 d g s b sg13_lv_nmos l=0.13u ad=1p as=1p pd=1u ps=1u} 1 {no .ends in the netlist}}

cleanupTests
