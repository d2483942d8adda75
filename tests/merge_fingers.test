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

test tie-known {a tied device's source gets its drain end's diffusion, from w and the kit's 0.34 um} -body {
    lrange [tie_sources [case tied.spice]] 2 3
} -result {{X0 vint gb vint vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0} {X1 vint gb vint vss sg13_lv_nmos ad=0.051p pd=0.98u as=0.051p ps=0.98u w=0.1u l=0.13u pre_layout=0}}

test tie-others {a device with two nets and a shorted dummy are left as they are} -body {
    set lines [case tied.spice]
    expr {[lrange [tie_sources $lines] 4 end] eq [lrange $lines 4 end]}
} -result 1

test tie-merged {the tied device merges with its new source} -body {
    lsearch -inline [merge [tie_sources [case tied.spice]]] {X0 *}
} -result {X0 vint gb vint vss sg13_lv_nmos w=0.9u l=0.13u ng=2 ad=0.323p as=0.323p pd=3.26u ps=3.26u pre_layout=0}

test tie-fingers {a tied device of several fingers fails} -body {
    tie_sources {{X0 v g v b sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=1p as=9p pd=1u ps=90u} {.ends a}}
} -returnCodes error -result {a tied device of more than one finger: X0}

test shares-known {each finger becomes its share of its three-finger device, the swapped one too} -body {
    lrange [shares [case fingers.spice]] 2 6
} -result {{X0 d1 g1 s vss sg13_lv_nmos w=6u l=0.3u ng=3 m=0.3333333333 ad=2.04p as=1.14p pd=14.04u ps=7.14u pre_layout=0} {X1 s g1 d1 vss sg13_lv_nmos w=6u l=0.3u ng=3 m=0.3333333333 ad=1.14p as=2.04p pd=7.14u ps=14.04u pre_layout=0} {X2 d1 g1 s vss sg13_lv_nmos w=6u l=0.3u ng=3 m=0.3333333333 ad=2.04p as=1.14p pd=14.04u ps=7.14u pre_layout=0} {X3 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0} {X4 d1 g1 s vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u pre_layout=0}}

test shares-sum {the shares of a device add up to the merged device, per net} -body {
    set total {0 0 0 0 0}
    foreach line [lrange [shares [case fingers.spice]] 2 4] {
        set params [dict create {*}[string map {= " "} [lrange $line 6 end]]]
        set keys [expr {[lindex $line 1] eq "d1" ? {w ad as pd ps} : {w as ad ps pd}}]
        set total [lmap sum $total key $keys {
            expr {$sum + [value [dict get $params $key]] * [dict get $params m]}
        }]
    }
    lmap value $total {format %.4g $value}
} -result {6e-06 2.04e-12 1.14e-12 1.404e-05 7.14e-06}

test shares-unequal {a device merged already counts its fingers, so its share of a larger one is its part} -body {
    lindex [shares {{X0 d g s b sg13_lv_pmos w=4u l=0.2u ng=2 ad=1p as=2p pd=1u ps=2u} {X1 d g s b sg13_lv_pmos w=2u l=0.2u ad=1p as=1p pd=1u ps=1u} {.ends a}}] 0
} -result {X0 d g s b sg13_lv_pmos w=6u l=0.2u ng=3 m=0.6666666667 ad=1.5p as=3p pd=1.5u ps=3u}

test shares-missing {a finger with no length or a netlist with no .ends fails} -body {
    list [catch {shares {{X0 d g s b sg13_lv_nmos w=1u ad=1p as=1p pd=1u ps=1u} {.ends a}}} one] $one \
        [catch {shares {{X0 d g s b sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=1u ps=1u}}} two] $two
} -result {1 {no l in: X0 d g s b sg13_lv_nmos w=1u ad=1p as=1p pd=1u ps=1u} 1 {no .ends in the netlist}}

cleanupTests
