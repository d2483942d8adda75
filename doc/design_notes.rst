Design notes
============

Each note records a design failure met while building the channel, with its cause and the fix.
Figures come from ``signoff sim`` runs of the schematic at tt unless a note says otherwise.

LNA
---

Bias mirrors gave too little current
   Single-finger 1 um bias diodes against the many-finger input devices gave 1.9 mA in the common-gate
   branch instead of 2.5 mA, because the input device's Vds and source voltage (the DC drop of the input
   coil) differ from the diode's. The PMOS ratios were set from simulation.

Load resistors came out 17 ohm high
   Narrow rppd (w = 4 um) carries about 35 uohm.m / w of head resistance at each end. The loads were
   widened to 8 and 16 um, which also keeps the current density near 0.33 mA/um, and their lengths were
   set from the simulated resistance.

No headroom at ss_cold
   With the cascode gates at vdd and cascodes the size of the input devices, the common-gate device kept
   only 45 mV above its saturation voltage. Cascodes twice the common-gate device and 1.5 times the
   common-source device raise the margins to 86 mV and 112 mV.

Supply current followed vdd
   With a fixed 10 uA reference the LNA drew 7.0 to 9.3 mA over the supply range, because the input devices'
   Vds tracked vdd and the diodes' did not. Replica cascodes over the diodes cut this to 7.5 to 8.6 mA.

Gain falls when hot
   At a constant reference current the gain drops about 0.9 dB from -10 to 85 C. The bias current must rise
   about 0.19 %/K (constant gm), which makes the gain a resistor ratio.

Cascodes out of saturation when hot
   With their gates at vdd, the cascodes M2 and M4 sat 49 and 87 mV below saturation at ff_hot, where the old
   bias drove the LNA to 11.8 mA, while the input devices kept far more drain voltage than they need. The
   cascode gates now sit on cas, one Vgs of a 0.5 um replica of M2 above 10 uA through 39 kohm of rppd, so the
   input devices keep about 0.4 V that follows kT/q. In the headroom bench (schematic) the smallest margin over
   the five corners is 50 mV (M1 at ss_hot) and the cascodes keep 175 mV at ff_hot.

Half of each load in rsil did not help the spread
   We tried half of each load in rsil, so that the load would rise by its +3100 ppm/K and its slow corner where
   mobility is lowest. The resistance followed (97 to 129 ohm at ss_hot), but the squarer's output for a 30 mV
   tone at ss_hot moved only 0.1 dB against tt, and the long rsil strips took 0.3 dB off the gain at 4.8 GHz at
   tt. The loads stay rppd.

Squarer and integrator
----------------------

Wide single fingers are mis-modelled
   Kit MOS devices with one finger wider than about 5 um were far off (a 40 um NMOS gave 56% more current,
   a 24 um PMOS 60% less). Fingers are kept at about 2.5 um or less (ng = W / 2u), and ratioed devices and
   replicas use identical fingers.

Offset and low output resistance of a plain OTA
   Short-channel mirrors in a symmetric OTA gave 18 to 50 kohm of output resistance and a 40 mV systematic
   offset. Wide-swing cascode mirrors removed the offset and raised the output resistance to about 100 kohm
   mid-range. Near vrst it is still about 45 kohm, which causes the remaining expansion of about 0.5 dB.

Charge still arriving when the gate closed
   PMOS mirrors of 120 um by 0.3 um held the transconductor's bandwidth to about 350 MHz. Shorter (0.2 um)
   and narrower devices fixed it.

Pedestal from a vrst buffer
   A diode-loaded vrst buffer sat 26 mV away from the auto-zero level and gave a 21 mV pedestal. Matched
   source followers from one replica set both levels, which removed the offset and the buffer's loop.

Steering switches lost charge at 1.08 V
   1 um steering gates had a high on resistance at mid-rail. They are now 4 um NMOS and 6.5 um PMOS, with the
   PMOS width setting the balance of injected charge.

Early pulse leaked through the dump node
   With a 1 pF dump node the early pulse put 6.5% of the in-gate output into the window. A 3 pF dump node
   brings it to about 2%.

Squarer quad in triode when hot
   At 85 C the quad's gate bias sat too close to vdd. It was moved about 0.2 V lower.

Phase margin overstated by a near-open switch
   Breaking the auto-zero loop with a barely conducting switch dropped the pole of the switch resistance and
   the gate capacitance, and overstated the margin by about 10 degrees. The loops bench closes the loop
   through a resistor equal to the measured on resistance and uses Tian's injections.

Pedestal followed the auto-zeroed output level
   A silent frame left vint 4.2 to 10.1 mV above vrst. The gate opens onto the transconductor's output, and its
   finite output resistance pulls vint toward the auto-zeroed output level during the window. That level came from
   a separate follower whose mismatch (4.7 mV sigma) and systematic offset it carried. The auto-zero level is now
   vrst through 5 kohm of rppd and the existing 1 pF, and one mirror device is 2% wider than its twin to trim the
   offset left by their unequal drain voltages. The pedestal is now -0.3 to 1.6 mV over the corners and its spread
   over 16 mismatch samples 1.4 mV sigma (from 2.8).

Mirrors in triode at ss_cold
   The NMOS mirrors' cascode node sat at 0.06 to 0.09 V and vrst at 0.235 V at ss_cold, so the systematic offset
   rose to 8 to 11 mV and vint drifted 13 mV through the window. A 5 um cascode-bias diode and a longer vrst
   resistor raise vrst to 0.39 V at tt (0.29 to 0.53 V over the corners).

NMOS mirrors dominated the transconductor's offset
   The 48 um by 0.3 um mirrors had about twice the gm of the degenerated input pair, so their threshold mismatch was
   multiplied. 32 um by 0.8 um mirrors halved the output offset's spread and lowered their noise. They are now
   16 by 0.4 um, for speed (Echoes late in the gate lost their charge's tail, under Chain).

Injection when the gate closes
   The 6.5 um PMOS steering device overcompensated and put +8.8 mV on vint at tt. It is now 4 um.

Noise bench fell back to a transient operating point
   With the transconductor's gates held only through 1 Mohm, gmin and source stepping failed at ss_cold. A 1 Tohm
   shunt on every node (rshunt) lets the operating point converge and leaves the figure unchanged to 0.01 uV.

Frames remembered the one before
   With quiet frames between, the zero frame after a 30 mV echo read -11.0 mV at tt and -14.4 to -17.3 mV at ss_hot
   after the early and late echoes. Two things carried the frame over. The reset of a large vint went into vrst,
   whose 40 uA follower slewed and recovered with a time constant of about 4 ns, and vaz (vrst through 5 kohm and
   1 pF) passed the tail on into the auto-zero. And the 3 pF dump node, which holds the charge of every echo outside
   the window (15 mV after the early echo at ss_hot) and the output's charge when the gate closes, sat inside the
   auto-zero loop: the loop started far from rest, kicked the squarer's outputs through the 1 pF coupling capacitor,
   and was still settling when auto-zero ended (0.6 mV left across the gates, which the window integrates to
   about -9 mV). Now the dump node is cut from the output while reset is asserted and is reset to vrst with vint,
   and the output carries a 1 pF capacitor of its own during auto-zero (C9), which starts from the same level every
   frame. Reset is released only after the auto-zero switches are open (the driver takes reset through an OR with
   the auto-zero phase), so that the output cannot pull the stored gate voltage when the dump node joins it. The
   follower runs at 480 uA (96 um, the replica's density), and its gate has 4 pF, without which the reset current
   coupled through the follower's gate capacitance into the replica's 50 kohm node and came back as a slow tail.
   An integrator-only probe (46 fC into the dump node and 46 fC into vint before auto-zero, ss_hot) moved the next
   window from -14.7 mV to -1.0 mV. A 2 pF capacitor on vn as well made the chain's operating point fail at ss_cold,
   and it was dropped.

Dummies switched before their switches, and the gate's phases were skewed
   Each complement came one inverter ahead of its true phase, and only the true phase carried the 10 fF wire: the
   gate's phases were 80 ps apart at ss_cold and auto-zero's 56 ps, so the half-size dummies turned on before the
   switches they cancel had turned off. Each switch's two phases now come from a cross-coupled pair of NOR2 cells
   through equal buf_2 cells into equal loads (both phases carry the wire), with the feedback taken at the far end
   of each wire, so a phase rises only after the other has fallen at the switches. The dead time is that of the
   pair and holds at every corner: the dummies turn on after the auto-zero switches open, and the two NMOS
   steering devices are never on together.

Gate-close injection with non-overlapping phases
   With the phases of the gate non-overlapping, the vint-side NMOS opens before the dump side closes, and its
   channel charge fell on vint: the silent frame read -5.3 mV at tt and -4.8 mV at ff_hot (the PMOS width barely
   moves it, 0.15 to 0.5 mV per um). A 0.7 um NMOS dummy on vint, driven by gate_b, takes the charge back: -0.6,
   +0.2 and +0.6 mV at tt, ss_cold and ff_hot (1 um gave +1.4 to +2.8 mV, 2 um +7.7 to +10 mV).

Operating point failed at ss_cold with the cross-coupled drivers
   With the NOR pairs in the drivers and the new integrator together (either alone converged), dynamic and true
   gmin stepping and source stepping failed at ss_cold and the transient operating point stopped on a too-small time
   step. rx_channel now gives .nodeset hints for the driver nodes in the state that every chain bench starts in
   (auto-zero and reset asserted, gate closed), and dynamic gmin stepping converges at every corner.

Supply ripple moved the silent frames
   With 20 mV peak to peak of ripple at 10 MHz, vrst moved about 3 mV at ss_cold, because the replica that sets the
   follower's gate takes its current from a PMOS mirror on vdd whose gate lags vdd, and vaz lagged vrst by another
   5 ns; the held vint, on the other hand, follows vdd through the PMOS wells on it and the comparator's input
   capacitance (a 10 mV step moved a held vint by 1.2 mV relative to vrst). The follower's gate capacitance is now
   split 3.2 pF to vss and 0.8 pF to vdd, and vaz's 1 pF 0.8 pF to vss and 0.2 pF to vdd, so that vrst, vaz and the
   threshold (vrst + 15 mV) follow vdd by about the share that the integrator's output does. An integrator-only
   probe at ss_cold, 10 mV supply step, change of the silent window:

   ================================  ========  ========  =========
   supply step of 10 mV              no split  0.12      0.2 (now)
   ================================  ========  ========  =========
   during auto-zero                  -4.57     -1.59     +0.15
   after auto-zero, before the gate  +1.13     +0.38     -0.06
   in the window                     +3.60     +2.92     +2.45
   after the window, before strobe   +1.20     +0.80     +0.60
   ================================  ========  ========  =========

   The share to vdd is the same on vb and on vaz in each column; "no split" is the new follower with all of its
   gate capacitance to vss. The window itself still moves with vdd, through the PMOS output cascode's well on o.

Chain figures after these changes
   ``signoff sim`` with no mismatch samples, on the schematics with these integrator and driver changes alone (the
   bias, LNA and squarer as they were before this round), D = 4, W = 2 for gating and squarelaw, D = 1 for detect
   and overload. The merged design's figures are in README.

   ==================================  =======  =======  =======  =======  =======
   figure                              tt       ss_cold  ss_hot   ff_cold  ff_hot
   ==================================  =======  =======  =======  =======  =======
   gating.memory_mv (was -11.0 at tt)  -1.90    -0.66    -0.26    -2.92    -0.30
   gating.zero_mv                      -0.57    +0.16    +0.34    -1.41    +0.58
   gating.leak_pct                     2.79     2.47     2.47     3.21     3.82
   detect.errors                       0        0        0        0        0
   detect.margin_mv                    24.5     7.17     10.1     39.5     19.0
   detect.silent_mv                    -0.47    +0.24    +0.45    -1.28    +0.68
   overload.errors                     0        0        0        0        0
   overload.margin_mv                  22.7     5.17     8.54     38.1     17.7
   squarelaw.error_db                  0.11     0.36     0.24     0.14     0.48
   squarelaw.vint30_mv                 354      194      210      497      279
   ==================================  =======  =======  =======  =======  =======

   The conversion at tt is 1.3% below the 359 mV it was. The least detect margin fell from 8.1 to 7.2 mV at ss_cold
   because the silent frame there moved from +1.6 to +0.2 mV. Power with the gate open is 11.4 mW at tt (10.9 mW
   before; the follower's 480 uA and the drivers), and the auto-zero loop's phase margin is 71 to 79 degrees.
   ff_cold's memory figure is within 0.1 mV of its bound: most of it is that corner's pedestal (-1.4 mV).

Detection against the ripple frequency (make ripple-sweep)
   The detect pattern with 20 mV peak to peak of supply ripple at ss_cold, eight frequencies, after the changes above:

   =========  ======  =========  =========
   ripple     errors  margin_mv  silent_mv
   =========  ======  =========  =========
   1 MHz      0       6.94       0.87
   2 MHz      0       6.61       1.02
   5 MHz      0       4.09       3.40
   10 MHz     0       1.27       5.80
   20 MHz     0       6.86       4.84
   50 MHz     0       3.67       5.35
   100 MHz    1       -1.34      8.63
   200 MHz    1       -0.15      7.32
   =========  ======  =========  =========

   100 MHz is the weakest, and benches/ripple.sp now runs there. At 10 MHz, where the review found two misses and
   silent frames at 8.6 to 11.8 mV, every corner now detects (margin 1.3 mV at ss_cold, 3.5 at ss_hot, 18.2 at tt,
   35.7 at ff_cold, 14.7 at ff_hot; silent frames 4.5 to 6.6 mV). From 50 MHz up the window itself moves with vdd
   (through the PMOS output cascode's well on o, the supply-step probe's "in the window" row), which the split
   capacitors do not follow, and one echo in eight is lost at ss_cold: ripple_detection is not met there yet.

Ripple is frozen at the end of auto-zero
   The sentence above blamed the window. benches/supply_probe.sp (``make supply-probe``, outside CI) puts 1 V of ac
   on vdd, with every switch drive following vdd as the kit buffers do, and reads two figures at each corner: how
   far the transconductor's gates differ at the end of auto-zero, which the window integrates with a gain of about
   16, and the short-circuit output current in the window itself. On the schematic of commit 2d70899:

   ============================  =======  =======  =======  =======  =======
   per volt on vdd               tt       ss_cold  ss_hot   ff_cold  ff_hot
   ============================  =======  =======  =======  =======  =======
   gates at 10 MHz (mV)          21.6     24.6     25.7     17.2     19.6
   gates at 100 MHz (mV)         60.2     62.3     79.2     43.0     43.2
   o in auto-zero (share)        0.183    0.117    0.186    0.228    0.260
   vaz (share)                   0.162    0.100    0.145    0.177    0.229
   window current, 100 MHz (uA)  12.2     32.5     19.4     32.5     27.8
   ============================  =======  =======  =======  =======  =======

   With 10 mV of 100 MHz ripple, 0.6 mV frozen across the gates at tt becomes about 9.5 mV on vint, which is the
   swing of the ripple bench's silent frames there (-10.4 to +8.8 mV); the window's own current, 0.12 uA at most,
   adds no more than about 3 mV. We then held one node at a time to its rail with 1 uF, at tt, in a copy of the
   probe that is not kept. With the squarer's outputs held to ground the gates differ by only 2.7 mV/V at 10 MHz,
   so there the squarer's output common mode (its loads hang from vdd) reaches gr, which sits on vaz through a
   switch and 5 kohm, harder than gl, which the loop drives. At 100 MHz the figure stays at 58 mV/V with the
   squarer held: o follows vdd through the auto-zero loop, whose crossover is 74 MHz, and vaz follows it through
   its split capacitor at once, so the two part in phase. Holding the tail's gate, a cascode gate or a gate of
   vrst's replica leaves it between 42 and 67 mV/V, and holding the LNA's outputs 30 mV/V. Changing vaz alone
   makes it worse: with 500 ohm instead of 5 kohm from vrst, 4 pF more to vss, or 1 pF more to vdd, the 100 MHz
   figure is 122, 104 and 282 mV/V, because vaz has to follow vdd by o's share and in o's phase. A fix has to
   make the two gates see the supply alike while auto-zero ends: a squarer output common mode held off vdd, or a
   gr that is driven like gl. It is not built yet, and ripple_detection stays open.

Pedestal against switch skew (make skew-sweep)
   benches/skew.sp runs the detect pattern at ss_cold with a resistor after each switch driver (1.5 kohm on every
   phase, as a wire would add), and moves one phase at a time about 20 ps later by a larger resistor; a phase 20 ps
   late is its complement 20 ps early, so the six runs cover +/-20 ps on each switch. The bench prints each phase's
   delay from its driver to its switches.

   =====================  ===================  =========  =========  ======
   phase moved            its delay (ps)       silent_mv  margin_mv  errors
   =====================  ===================  =========  =========  ======
   none                   2 to 18 (all six)    +0.23      7.16       0
   az (switch)            3.9 to 25.0          +0.26      7.19       0
   az_b (dummies)         2.0 to 21.3          +0.23      7.15       0
   rst                    18.2 to 37.8         +0.24      7.17       0
   rst_b                  17.0 to 36.4         +0.23      7.15       0
   gate                   12.1 to 31.4         +0.19      7.12       0
   gate_b                 13.3 to 32.9         +0.26      7.19       0
   =====================  ===================  =========  =========  ======

   20 ps on any phase moves the pedestal by 0.04 mV or less, against about 1.6 mV (0.08 mV per ps) with the
   inverter-pair drivers: the cross-coupled pairs keep the order of the edges at the switches, and the phases' own
   delays no longer set it.

Headroom of the stacked devices (make headroom)
   ``|Vds| - |Vdsat|`` in mV from PSP's vds and vdss at two operating points of benches/headroom_integrator.sp: the auto-zero state,
   where the loop holds o at the level every window starts from (left five columns), and o forced 0.4 V above vrst
   with the gates held at their auto-zeroed voltages (right five; above the 30 mV output at every corner but
   ff_cold). A negative figure is a device out of saturation by PSP's vdss. The figures are for the merged
   channel (bias cell's ib_int, squarer at its level), one run per corner with no mismatch samples.

   ========  ==================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   device    role                   tt   ss_c   ss_h   ff_c   ff_h     tt   ss_c   ss_h   ff_c   ff_h
   ========  ==================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
   M10       PMOS tail              97      1    -44    239    183     97      1    -44    239    183
   M11       PMOS tail              97      1    -44    239    183     97      1    -44    239    183
   M1        input pair            375    355    350    394    390    375    355    350    394    390
   M2        input pair            376    356    352    394    390    376    356    352    394    390
   M35       NMOS cascode           61    191     22     58   -105     61    191     22     58   -105
   M36       NMOS cascode           60    190     20     58   -105     60    190     20     58   -105
   M3        NMOS mirror            33     -5     49     32     75     33     -5     49     32     75
   M4        NMOS mirror            33     -4     50     33     75     33     -4     50     33     75
   M5        NMOS mirror            51      1     62     55    126     51      1     62     55    126
   M37       NMOS cascode          399    313    224    563    458    399    313    224    563    458
   M8        NMOS mirror (out)      33    -10     47     34     98     53      8     72     52    122
   M24       NMOS cascode (out)     72     99     12    102     13    460    488    396    490    398
   M38       PMOS cascode          105    234     83     90    -59    105    234     83     90    -59
   M6        PMOS mirror            65     39     65     70     91     65     39     65     70     91
   M7        PMOS mirror (out)      73     44     70     81    109     62     34     48     73     97
   M25       PMOS cascode (out)    439    451    302    558    393     45     57    -85    164      1
   M18       vrst follower         617    588    477    745    617    617    588    477    745    617
   M19       vrst sink             217    187    180    238    239    217    187    180    238    239
   ========  ==================  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

   The stack has little room at 1.08 V. The tail, the input pair's source-gate voltage, the output mirror and
   its cascode all hang on vrst, because the gates auto-zero to it and o starts every window from it. The next
   table gives, from the same runs, the range of vrst in which each group would just stay saturated (zero
   margin) and the two cascode windows (the mirror's Vgs less both saturation voltages), in mV:

   ====================================================  =====  =====  =====  =====  =====
   limit                                                    tt   ss_c   ss_h   ff_c   ff_h
   ====================================================  =====  =====  =====  =====  =====
   vrst as it is                                           403    342    394    410    474
   highest vrst for the tails (vdd - Vsg1 - Vdsat)         499    343    349    649    657
   highest vrst for M25 with o at vrst + 0.4 V             513    437    365    649    575
   lowest vrst for M8 and M24                              297    252    334    274    363
   M3 and M35 window                                        93    187     70     91    -30
   M6 and M38 window                                       170    273    148    161     32
   ====================================================  =====  =====  =====  =====  =====

   At ss_hot the tail, the input pair, M8 and M24 need 1.064 V of the 1.08 V supply, so no vrst gives each of
   them 50 mV. vrst is set by 10 uA in R1 and sits 45 mV above the tails' limit there. About 0.2 V has to come
   out of that path (tails and input pair at a lower Vdsat and Vsg, or less current), and vrst should then come
   from a replica of M8 and M24 rather than from a resistor. At ff_hot the two cascode windows are too narrow for
   any cascode bias, so the mirrors need a larger Vgs - Vdsat there.

Cascode bias did not follow the mirrors (tried, not adopted)
   vcn comes from M21, a 2 um by 5 um diode at 10 uA in strong inversion, whose Vgs rises with temperature while
   the cascodes' falls. vcn is 0.58 V at ss_cold and 0.65 V at ss_hot and ff_hot, which puts the mirrors in triode
   at ss_cold and M35 and M36 at ff_hot. We tried a replica of the cascodes at their density (4 um by 0.3 um)
   on 36 um of rppd, so that vcn is a cascode Vgs plus about 0.2 V. In the headroom bench the least NMOS margin
   rose from -105 to -24 mV (M35 at ff_hot), the mirrors at ss_cold from -10 to +12 mV and M24 at ss_hot from 12
   to 59 mV, but M3 and M8 fell to 0 to 2 mV at ss_hot and M3 from 33 to 16 mV at tt. The noise bench gave 4031
   uV at tt and 5077 at ff_hot (4086 and 5082 before), and 3186 at ss_cold against 3059, since the conversion
   there rises once the mirrors are saturated. A longer resistor gives M3 and M8 more margin but raises the
   ff_hot noise (5127 uV with 38 um) for the same reason. At tt the chain was unchanged (detect margin 27.6 mV,
   silent frames -0.61 mV, vint30 378 mV), and at ss_cold the detect margin rose from about 7 to 16.5 mV (silent
   frames -0.12 mV). The gating bench at ff_cold, however, lost its frame memory bound (-3.33 mV, from -2.92 mV,
   against +/-3 mV), so M21 stays as it is. The pedestal there (zero_mv) moved from -1.41 to -1.67 mV. vcn sets
   the mirrors' drain voltages, which M8's 2% trim was chosen for, so a new cascode bias will need that trim set
   again.

   Halving the NMOS mirrors (16 um) and doubling their cascodes (96 um), with an 8 um replica on 46 um of rppd,
   opens the M3 and M35 window at ff_hot to about 30 mV, and every NMOS margin is then at least 5 mV (M35 at
   ff_hot). The gate-to-vint gain of the noise bench falls by 11% at tt (14.0 against 15.8), however, which is
   beyond the 5% allowed for the conversion.

Integrated output over the swing at ff_cold
   With the LNA's gain 1 dB higher at tt, the squarer's output for a given echo rose by a factor of 1.21 at tt,
   and by our estimate from block runs the integrated 30 mV echo would have reached about 730 mV above vrst at
   ff_cold. The integrating capacitor C6 is now 63 fF (6.5 um square) instead of 24 fF, which takes the
   integrator's conversion down by about 2.1 dB. The squarelaw bench gives vint30 566 mV at ff_cold and
   381 mV at tt (schematic), and the noise bench's estimate at tt falls from 3.84 to 3.28 mV. The
   silent-frame pedestal rose by about 1 mV with the larger capacitor, to 2.74 mV at ff_cold in the detect
   bench.

Conversion spread still beyond 3 dB
   Our target was the integrated output within 3 dB of tt at every corner. The squarelaw bench (schematic) gives
   vint30 from 200 mV at ss_hot to 566 mV at ff_cold against 381 mV at tt, -5.6 and +3.4 dB, and the detect
   margin is 9.4 mV at ss_hot (16.0 mV at ss_cold, where it was 8.1 mV). In block runs of the schematic with a
   fixed 10 uA reference, the blocks alone already differ by about 8 dB between ss_hot and ff_cold (front end -3.2 and +1.3 dB, integrator -1.7 and
   +1.5 dB), because mobility is lowest at ss_hot and every kit resistor and capacitor sits at its slow corner
   there too. No current referenced to a kit resistor is larger at ss_hot than at ff_cold, so closing the gap
   needs a replica loop, for example one that holds a copy of the integrator's degenerated pair at a Gm set by
   a resistor.

Frames after strong echoes sat low at ff_cold
   With the larger integrating capacitor and the new bias, every zero frame that followed a 30 mV echo (early,
   late or in the gate) read about 1.6 mV below the first zero frame at ff_cold, and with that corner's -1.69 mV
   pedestal the gating bench gave memory_mv -3.34 mV, outside the 3 mV budget. We have not found the path of that
   1.6 mV yet. The dummy on vint grew from 0.7 to 0.8 um, which moves every pedestal up by about 0.55 mV: memory_mv
   is now -2.78 mV at ff_cold, -1.60 at ff_hot and -1.69 at tt (gating, schematic).

Conversion spread and detect margin over the corners
   From the CI run of ``signoff run`` at commit 9e12a1e (schematic, no mismatch). vint at 10 mV is the least
   vint - vrst of detect's eight echo frames, vint at 30 mV is squarelaw's last frame, and sigma is the complete
   noise estimate of the noise bench.

   ============================  =======  =======  =======  =======  =======
   figure                        tt       ss_cold  ss_hot   ff_cold  ff_hot
   ============================  =======  =======  =======  =======  =======
   vint at 10 mV (mV)            43.1     31.4     25.4     60.4     43.8
   against tt (dB)               0        -2.8     -4.6     +2.9     +0.1
   vint at 30 mV (mV)            378      260      212      534      381
   against tt (dB)               0        -3.2     -5.0     +3.0     +0.1
   detect margin (mV)            28.1     16.4     10.4     45.4     28.8
   complete noise sigma (mV)     4.08     3.06     3.70     4.56     5.08
   margin over sigma             6.9      5.4      2.8      10.0     5.7
   ============================  =======  =======  =======  =======  =======

   The spread is now -5.0 / +3.0 dB at 30 mV (-5.6 / +3.3 dB before this round), and the detect margin reaches
   3 sigma everywhere but ss_hot, where the conversion is lowest. The rows conversion_10mv and conversion_30mv and
   the goal margin_over_noise stay open until a replica loop holds the conversion at ss_hot.

   The same table from the CI run at commit d33fd40, after the chain benches' finer time step (the design is
   unchanged; the noise bench is not a chain bench and gives the same sigma):

   ============================  =======  =======  =======  =======  =======
   figure                        tt       ss_cold  ss_hot   ff_cold  ff_hot
   ============================  =======  =======  =======  =======  =======
   vint at 10 mV (mV)            44.2     32.3     26.1     62.0     44.8
   against tt (dB)               0        -2.7     -4.6     +3.0     +0.1
   vint at 30 mV (mV)            381      264      215      537      384
   against tt (dB)               0        -3.2     -5.0     +3.0     +0.1
   detect margin (mV)            29.2     17.3     11.1     47.0     29.8
   complete noise sigma (mV)     4.08     3.06     3.70     4.56     5.08
   margin over sigma             7.1      5.7      3.0      10.3     5.9
   ============================  =======  =======  =======  =======  =======

   The spread in dB is the same; every margin now reaches 3 sigma at its own corner, ss_hot just (3.00), but the
   goal divides the least margin by the largest sigma (2.19), and the conversion rows keep their old bounds.

Noise
-----

Noise frozen at the end of auto-zero was left out
   The first noise estimate took only what the window integrates (3.84 mV at tt). When auto-zero ends, the
   gates keep the noise that sits across the two coupling capacitors at that moment, and the window then
   integrates it like an offset. The noise bench now runs .noise across the held capacitors in the auto-zero
   state (159 uV above about 10 MHz at tt) and a transient step from a gate to vint over the window (a gain of
   17.8), and adds the frozen part (2.84 mV) to the window part as uncorrelated. The complete estimate is 4.78 mV
   at tt and 3.18 (ss_cold) to 5.91 mV (ff_hot) over the corners, against 2.5 mV in the threshold budget
   (``signoff sim`` noise, schematic, at the commit that added it).

   By device (ngspice's per-device noise, weighted the same way, at tt) the window part comes mostly from the
   transconductor's PMOS mirror (about a quarter), the squarer's quad (about a third), the NMOS mirrors and the
   input pair. The frozen part comes from the squarer's quad, the vrst replica's current source (its noise
   reaches the right gate through vaz), the two auto-zero switches and the transconductor's mirrors. Both parts
   scale with the integrator's conversion, so more signal at the squarer's output (LNA gain and squarer
   conversion) with a lower Gm*T/C is the lever that lowers them together.

Degenerated mirrors lowered the noise only with the conversion
   With 500 ohm of rppd under each NMOS mirror device and over each PMOS mirror device (about 66 mV at 132 uA),
   the complete estimate fell from 4.78 to 3.94 mV at tt, but the gate-to-vint gain fell with it from 17.8 to
   15.8. Referred to the gates the noise fell only 7% (268 to 249 uV), and each rail lost 66 mV of swing, so
   the change was not kept.

Larger coupling capacitors lowered the noise but lengthened the memory
   With the coupling capacitors C3 and C4 at 2 pF instead of 1 pF (36.8 um square), the noise held at the end of
   auto-zero fell from 154 to 110 uV at tt and the complete estimate from 4.09 to 3.58 mV, with the gate-to-vint
   gain unchanged (15.8) and the auto-zero loop's crossover down from 74 to 53 MHz (phase margin 86 degrees). But
   the slower loop carried more of each frame into the next: at ff_cold the zero frames after 30 mV echoes read
   -3.69 mV (zero frame -1.78 mV), outside the 3 mV pedestal budget, so the change was not kept. It needs the
   pedestal at ff_cold re-centred first.

Comparator
----------

Decision depended on the last one
   A NOR latch on the StrongARM outputs loaded them according to its stored state, which gave more than 5 mV
   of offset that depended on the previous decision. Equal isolation inverters now feed a NAND latch.

Kickback through the threshold resistor
   A plain StrongARM with a 10 um\ :sup:`2` pair kicked vinn up by 170 mV through its 1 kohm, against about
   20 mV on the capacitive vint, which is tens of mV of systematic offset. A preamplifier whose first stage has
   cascodes gated at ground now sits ahead of the latch, and the kickback is under 1 mV.

Offset of a one-stage preamplifier
   With one stage (gain about 5) the latch's offset still dominated and sigma was 2.4 mV. The rhigh loads were a
   poor choice too, since the kit gives rhigh 5 %.um of mismatch against 1.5 %.um for rppd. rppd loads and a
   second stage (total gain 11) bring sigma to 1.2 mV.

Preamplifier too slow
   With 28 kohm loads the preamplifier took 11 ns to settle to 99%, and a mismatch sample whose fine ramp started
   above the trip point failed. 14 kohm loads at 20 uA a side settle in 4.6 ns.

Length mismatch of a short input pair
   At L = 0.25 um the kit's 2 nm length mismatch made the current mismatch as large as the threshold mismatch.
   The pair is now 0.5 um long.

Cascodes out of saturation at ff_hot
   With its own rhigh resistor the comparator drew 20.9 to 63.9 uA of first-stage tail over the corners, and at
   ff_hot the drop across the 14 kohm loads left the ground-gated cascodes 93 mV out of saturation, where they no
   longer keep the kickback off the inputs. Fed from the bias cell's ib_cmp through the old 4:1 mirrors (8 um
   fingers against the diode's 2 um, so 3.7:1 in fact) the tail was still 54 uA at ff_hot and the cascodes 4 mV
   out of saturation. Both tails are now 2.5 times ib_cmp with the diode's 2 um fingers, and the cascodes are
   0.5 um long for a higher threshold. At ff_hot they keep 100 mV of Vds - Vdsat (82 mV with a 16 uA sink).

Preamplifier gain fell with the tail
   At 2.5 times ib_cmp the first stage's gain is 3.0 to 3.9 over the corners, and the total fell from 11 to 7.2
   at tt. The second stage's pair is now 16 um wide (8 fingers) and its loads 20 kohm, which brings the total to
   12.8 at tt and 10.2 at ss_cold, with the latch inputs at 0.17 to 0.34 V.

Offset measured away from the decision level
   The offset bench drove both inputs at 0.3 V, but the comparator decides at vrst, which is 0.29 to 0.53 V over
   the corners. The bench now takes vrst from the integrator in reset beside the bias cell and places the threshold
   and the ramp on it, so each corner and mismatch sample is measured at its own reset level (printed as vcm_mv).

Kickback at the fast corners
   With 8 um latch inputs on the second stage's 20 kohm loads, each strobe lifted pre_n by 345 mV, and through the
   wide second-stage pair first_n by 125 mV. The cascodes pass about 1% of that, and the kickback at vinn reached
   1.02 mV at ff_wcs_cold (0.95 mV at ff_cold). Latch inputs of 4 um halve the coupling and bring it to 0.70 mV
   there, at the price of 25 ps more decision time at ss_cold.

The table gives the comparator as it now stands, from the schematic with the bias cell's ib_cmp. Margins are
Vds - Vdsat in mV from the headroom bench (``signoff sim benches/outside_ci.toml headroom_comparator --schematic``), and
the gain is the preamplifier's at 1 MHz. Kickback and the decision time at 1 mV overdrive come from the offset bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - vrst (mV)
     - ib_cmp (uA)
     - MT1
     - MA1, MA2
     - MC1, MC2
     - MT2
     - MA3, MA4
     - Gain
     - Kickback (mV)
     - Decision (ps)
   * - tt
     - 390
     - 9.7
     - 247
     - 126
     - 227
     - 420
     - 222
     - 12.8
     - 0.49
     - 419
   * - ss_cold
     - 286
     - 6.5
     - 210
     - 72
     - 317
     - 338
     - 307
     - 10.2
     - 0.32
     - 817
   * - ss_hot
     - 385
     - 9.2
     - 106
     - 110
     - 199
     - 263
     - 210
     - 11.0
     - 0.29
     - 729
   * - ff_cold
     - 407
     - 11.0
     - 381
     - 140
     - 223
     - 570
     - 206
     - 14.8
     - 0.72
     - 265
   * - ff_hot
     - 526
     - 14.7
     - 251
     - 196
     - 100
     - 480
     - 108
     - 14.6
     - 0.60
     - 279

With an ideal 16 uA sink in place of the bias cell (a scratch run of the headroom bench) the least margins at
ff_hot are 82 mV (MC1) and 103 mV (MA3), and MT1 keeps 39 mV at ss_hot, where the bias cell gives 9.2 uA. With
8 uA at ss_cold MA1 keeps 69 mV and the gain is 13.5.

Over 30 mismatch samples at tt (offset bench) the untrimmed offset is 1.19 mV sigma (-2.24 to 2.07 mV), the
kickback at most 0.50 mV and the decision at 1 mV overdrive at most 430 ps. vrst itself spreads by 14 mV sigma
between samples. In the chain the detect bench at tt still sees no error, with 25.6 mV of margin and 468 ps from
strobe to dout.

Offset bench lost two mismatch samples to its operating point
   After the integrator's NMOS mirrors were shortened (Echoes late in the gate lost their charge's tail, under
   Chain), samples 13 and 29 of the 30 at tt gave no offset in CI: the operating point failed with 'timestep too
   small'. The bench held auto-zero and reset released from the start, so the transconductor's held gates, its
   output and the dump node had no DC path, and every run's operating point ended in ngspice's transient
   fallback. Now auto-zero and reset are asserted at the operating point and released at 0.5 and 0.8 ns, as in a
   frame. With that alone, three samples whose trip point lies below zero read +0.008 mV: the first strobe
   followed the latch state of the operating point (dout high) and decided low with the input 0.5 mV above the
   trip point. A strobe 0 at 20 mV below the range now comes first, so every strobe that counts follows a decision
   of the comparator, and the run is 16 ns longer. The 28 samples that gave a value before read the same to the
   last bisection step, the two lost ones 0.46 and 1.76 mV, and the sigma over 30 is 1.09 mV; kickback and
   decision at the five corners moved by less than 1 ps and 0.001 mV (``signoff sim signoff/radar_rx.toml offset``
   at tt with 30 samples and at the other corners without).

Bias
----

Core started on leakage alone
   Without its start-up device and without a capacitor on the NMOS gate line, the core still started on leakage
   in 5.9 us at tt, too close to the 5 us limit for the start-up device to matter. A 1 pF cmim on that line
   (which also keeps it quiet) stretches this to 10.8 us at tt, and at ss_cold the core does not start. At ff_hot
   it still starts on leakage in 0.64 us.

Zero-current state not reached under uic
   The first startup bench held the multiplier's gates at the supply and ground with .ic and ran with uic. The
   kit's MOS charges ignore .ic under uic, so the supply step coupled the PMOS gates down to 0.83 V and the
   NMOS gates to -0.2 V, and the core started with or without its start-up device. The bench now uses .ic
   without uic, so the operating point holds the zero-current state and the transient releases it. Without the
   start-up device the core then stays off until leakage starts it after about 2 us at tt.

Bias current followed process and temperature, not the loads
   The strong-inversion multiplier's current goes as 1/(mobility x R squared), and the slow corners also carry
   the high resistor corner, so ib_lna ran from 6.44 uA (ss_cold) to 14.65 uA (ff_hot) and the LNA drew 4.9 to
   11.8 mA. The bias now sums 5 uA from a weak-inversion multiplier (n kT/q ln 8 over rppd) and 5 uA from a
   second multiplier whose reference sits on a diode, whose Vgs falls with temperature and rises on slow
   silicon. In the startup bench (schematic) ib_lna is 8.1 uA at ss_cold, 10.1 uA at tt and 12.8 uA at ff_hot,
   and the LNA draws 4.6 to 7.8 mA (frontend bench).

A weak-inversion multiplier alone gave the same spread
   On its own the kT/q core gave 0.685 of its tt current at ss_cold and 1.485 at ff_hot, about the old law,
   because its resistor and the mirrors' supply dependence both lower the current on slow silicon. With it the
   squarelaw bench gave vint30 195 mV at ss_cold against 434 mV at tt (-6.9 dB). The nearly flat second core
   was added for that reason.

Multiplier followed vdd through drain-induced barrier lowering
   In weak inversion the K device's drain rode on the PMOS gate and moved with vdd, and a few mV of barrier
   lowering is a large share of the 60 mV across R1, so the current moved 6% between 1.08 and 1.2 V at tt. The
   cascode MC2, gated from a diode, holds that drain near the reference device's Vds. The core voltage now moves
   1% over the supply range, and the remaining 4% comes from the output mirrors.

Second core left half on in the zero-current start
   The startup bench held only the first multiplier off, so the operating point placed the second one in a
   half-on state from which the outputs took 10.4 us to settle at tt. Its nodes are now held off as well, and
   settling is 0.68 us at ss_cold and 0.39 us at tt. The second core starts from 0.6 uA of the first one, so the
   single start-up device still decides whether the bias runs.

Sequencer
---------

Setup missed at the slow corner
   Decoding the gate, strobe and capture cycles from the codes as they arrived, through the clamp and two adders,
   left 0.99 ns of negative setup slack at the kit's slow corner (1.08 V, 125 C) with the 5% derate. The codes are
   now latched, with their event cycles, in the cycle before each frame, and the frame counter runs one cycle ahead,
   so every output decodes from registers. The worst setup slack is now +0.16 ns (slow) and the worst hold slack
   +0.13 ns (fast). A side effect is one idle cycle after en rises, before the first frame.

Chain
-----

Operating point failed in every chain bench
   d_cosim reports no output to the DC operating point, so the sequencer's outputs all read 0 there. With
   auto-zero and reset released, the transconductor's gates and vint had no DC path, the operating point
   failed, and ngspice fell back to a transient one from which vrst took three frames to settle (the first
   two echoes were missed). The sequencer's wrapper now sends az and int_rst inverted and ngspice inverts
   them back, so the operating point sees them asserted, as in reset. The sequencer's registers also reset
   to 0, with the all-zero state being the reset state.

Input peak read 13 times too high
   The energy-based peak at rf_in included the pin's DC level (the drop across the input coil). The bench
   now takes the DC level off first.

Chain benches took ten minutes a run and read weak echoes low
   CI took 54 minutes, most of it in detect (up to 621 s a run, 21 runs). In a 200 ns cut of the detect deck at
   tt, 90% of ngspice's time was device evaluation (about 2.1 ms an iteration for some 230 PSP devices and kit
   resistors); the digital switch drivers added this round hold a third of the devices, and the time per step rose
   1.5 times against the chain of commit 17b2ceb. Two settings set the number of steps: the transient's 25 ps
   maximum step, and trtol, which ngspice cuts from 7 to 1 for the whole circuit because the sequencer enters
   through XSPICE bridges. Neither gave a converged echo: the gear method damps the 3.7 GHz burst unless the step is
   a few ps, and with trtol = 1 the step through a weak echo is longer than through a strong one, so weak echoes
   were damped more. The same cut (four 10 mV echo frames, vint - vrst at each strobe, mean of frames 2 to 4, tt,
   schematic; times with up to five other runs beside it):

   ===========================================  ========  ======  ==========
   settings                                     vint_mv   steps   time (s)
   ===========================================  ========  ======  ==========
   trtol 1, max step 25 ps (the benches' own)   43.08     16645   140
   trtol 1, max step 10 ps                      43.56     25894   160
   trtol 7, max step 25 ps                      39.45     11650   82
   trtol 7, max step 10 ps                      43.54     21731   112
   trtol 7, max step 5 ps                       44.25     41345   209
   trtol 7, max step 100 ps, pilot              44.22     11524   110
   ===========================================  ========  ======  ==========

   The pilot is a 7.4 GHz tone across 1 pF that nothing else sees, switched on within about 2 ns of each echo's
   centre (benches/chain.spice, node echo_window of each deck): its truncation error holds the step near 5 ps
   through every echo, weak or strong, and lets it grow between echoes, where the clock's edges set about 30 steps
   a ns. Every chain bench now runs with it and keeps ngspice's default trtol of 7 (``set xtrtol=7``). The echo
   figures rose with the accuracy: at tt detect's echo_mv from 43.1 to 44.1 mV and squarelaw's vint30 from 378 to
   381 mV, and the square-law error from 0.15 to 0.34 dB, because the old steps under-read the 3 mV echo by 7% and
   the 30 mV echo by 1%; at ss_cold the error is 0.96 dB (0.73 before). Frames without an echo moved by 0.1 mV
   or less (detect's silent frame at ff_cold from -1.01 to -0.93 mV), and a run with the pilot on in every frame,
   echo or not, moved them by 0.03 mV more. A full detect run at tt
   took 281 s with six others beside it, against 488 s alone before. The conversion rows keep the bounds they
   were given from tt's old figures (42.7 and 378 mV).

   The offset bench's two ramps now step at 50 ps (10 ps before) and its decision stays on 5 ps: offset, vcm and
   power are unchanged at tt and kickback reads 0.498 mV instead of 0.488 mV; the run takes 67 s instead of 146 s.
   The ripple bench runs five echo frames and five silent ones instead of eight of each: at 100 MHz a frame is 4.8
   periods of the ripple, so five frames already meet it at every phase they met before.

   With these, CI took 30 min 14 s (commit f13b36a), detect 333 s a run on average with eight runs side by side.
   Two more cuts: the pilot's window narrowed from 2.5 to 2 ns around each echo's centre (the echo's amplitude is
   2% of its peak 1.8 ns off centre), which changed the 166 ns cut's frames by 0.04 mV or less and took 6% of its
   iterations; and the offset bench now takes vrst from an operating point of the integrator in reset
   (benches/offset_vrst.sp) and runs the comparator's ramps with a source at that level (benches/offset.tcl runs
   both), which takes 40 s a run instead of 67 s. Without the follower's output resistance the kickback reads a
   little higher, 0.500 against 0.498 mV at tt and 0.734 against 0.714 mV at ff_cold.

   We also tried ngspice's default reltol of 1e-3 in the chain benches, with the pilot at 14.8 GHz to keep the
   echo's steps: the chain ran 1.5 times faster and the echoes moved by 0.1% or less, but every pedestal moved by
   up to +0.33 mV (detect silent_mv at tt -0.17 to +0.13 mV, gating memory_mv at ff_cold -2.71 to -2.37 mV), which
   would flatter the frame-memory and pedestal rows, so reltol stays at 1e-4.

Echoes late in the gate lost their charge's tail
   Every chain bench put its echo 1.3 ns after the gate opens or at the gate's centre, with W = 2. The positions
   bench (``benches/positions.sp``, row detection_positions) places 10 mV echoes centred 2.75, 4.0, 5.0 and 5.25 ns
   after tx in the 2 to 6 ns gate of D = 1, W = 2, and one at 3.0 ns in the 2 to 4 ns gate of W = 1, each group
   followed by a silent frame. Each echo's half-amplitude span (centre +- 0.75 ns) lies inside its gate. On the
   extracted core at 0dca26a (``signoff sim signoff/radar_rx.toml positions --corner CORNER``), vint - vrst in mV,
   with the frames that did not fire marked:

   ========  ========  ========  ========  ========  ==========
   corner    2.75 ns   4.0 ns    5.0 ns    5.25 ns   W = 1, 3.0
   ========  ========  ========  ========  ========  ==========
   tt        39.5      39.7      31.3      25.3      31.0
   ss_cold   28.5      28.6      22.1      18.0      21.9
   ss_hot    21.8      21.4      15.4 (x)  12.2 (x)  15.4 (x)
   ff_cold   57.6      58.3      48.3      40.0      47.8
   ff_hot    39.8      39.8      31.0      25.1      30.6
   ========  ========  ========  ========  ========  ==========

   A copy of the deck with the integrator's inner nets saved shows where the charge went. At ss_hot the held gates
   follow the squared envelope 0.2 ns behind the echo's centre, but half the echo's charge reached vint only 0.9 ns
   after the centre and 95% of it 1.8 ns after (tt 0.7 and 1.6 ns), while the steering switches closed 0.2 (tt) to
   0.3 ns (ss_hot) after the gate's tabulated end. An echo in the last 1.5 ns of the gate sent the tail of its
   charge to the dump node. The lag is the transconductor's own. A scratch .ac deck on the noise bench's fixture,
   from its gates to vint in the integrating state, gave an excess delay (phase slope at 100 MHz beyond the
   integrator's -90 degrees) of 0.50 ns at ff_cold, 0.58 at tt, 0.60 at ff_hot, 0.69 at ss_cold and 0.73 at
   ss_hot. At 250 MHz the pair's drains dl and dr lagged by 27 to 36 degrees, because each carried the gates of two
   32/0.8 um NMOS mirrors and 130 fF of wiring, and the PMOS mirror's gate pm by another 34 degrees on the path that
   crosses it.

   Two changes mend it, one at each end of the lag. The NMOS mirrors M3, M4, M5 and M8 are now 16/0.4 um (W/L and
   current unchanged, a quarter of the gate area, and 105 to 108 fF of wiring on dl and dr instead of 128 to 131),
   which brings the excess delay to 0.34 ns at ff_cold, 0.40 at tt and ff_hot, 0.49 at ss_cold and 0.50 at ss_hot.
   And the window at the switches now closes one kit delay cell after the sequencer's gate falls, while it still
   opens with the gate: in rx_drivers the gate passes through an OR2 of itself and its copy through
   sg13g2_dlygate4sd3_1. At ss_hot half an echo's charge now reaches vint 0.68 ns after its centre and 95% of it
   1.58 ns after (tt 0.52 and 1.34 ns, ff_cold 0.44 and 1.20 ns). Taking the window at the switches from the
   midpoints of the NMOS and PMOS edges, it runs 2.37 to 6.79 ns after tx at tt for D = 1, W = 2, 2.60 to 7.25 ns
   at ss_hot and 2.24 to 6.54 ns at ff_cold: 4.3 to 4.7 ns long where it was about 4.0. The noise bench and the
   datasheet's noise by block now weight a 4.4 ns window (tt's), which raised the estimate by about 7%. The
   positions bench on the layout that make extract now draws:

   ========  ========  ========  ========  ========  ==========  ==========
   corner    2.75 ns   4.0 ns    5.0 ns    5.25 ns   W = 1, 3.0  least/most
   ========  ========  ========  ========  ========  ==========  ==========
   tt        38.1      39.3      39.1      37.7      38.8        0.959
   ss_cold   27.0      28.0      28.3      27.8      28.0        0.953
   ss_hot    21.0      21.6      21.6      21.1      21.4        0.972
   ff_cold   55.7      57.6      56.7      54.1      56.3        0.939
   ff_hot    38.9      40.2      39.5      37.7      39.1        0.938
   ========  ========  ========  ========  ========  ==========  ==========

   Every echo fires at every corner, the least margin over vth being 6.0 mV (ss_hot, 2.75 ns). An echo whose
   half-amplitude span just fits the gate has 4.8% of its squared envelope beyond that edge, so an ideal window on
   the gate's tabulated edges would read 0.952 for the 2.75 and 5.25 ns echoes. At the fast corners the 5.25 ns
   echo still loses about 1.5% more than that. Holding the window open by two cells (sd3 and sd2) brought the fast
   corners to 0.966 and 0.967, but it lengthens the window by another 0.2 ns at tt and 0.25 ns at ss_hot, where
   the margin is smallest and every extra ns of window adds noise, so we kept one cell.

   Other placements, run on the same bench before this one: shifting both edges by two cells (sd3 and sd2, 0.55
   ns at tt and 0.83 ns at ss_hot) with the old mirrors fired every echo but read 0.86 of the best position at
   ff_hot and 0.89 at ff_cold, because a logic delay grows towards the slow corners faster than the transconductor's
   lag (from tt to ss_hot the two cells went from 0.55 to 0.83 ns, the lag from 0.58 to 0.73 ns); both edges by one sd3 cell with the old mirrors read 0.85 at tt and 0.86
   at ss_hot; both edges by two sd3 cells 0.84 at the 2.75 ns echo at ss_hot; and both edges by one sd3 cell with
   the new mirrors 0.92 to 0.94, the head of the 2.75 ns echo lost at the slow corners and the tail of the 5.25 ns
   one at the fast corners.

   The same changes moved other figures (single runs at the named corners, extracted core). The detect bench's 3.3
   ns echo at ss_hot gives 21.2 mV instead of 21.7 (margin 6.22 against 6.75 mV): at ss_hot echoes early in the
   gate give 2 to 4% less than before (21.0 against 21.8 mV at 2.75 ns) and echoes from 4 ns on a little more.
   Opening the window earlier, with the OR folded into the driver's NOR gates (a NOR2 in place of the inverter and
   a NOR3 in place of the NOR2), gave 6.26 mV but cost the tail at tt and ff_cold (least/most 0.946 and 0.927),
   so we kept the OR. The gating leak is 3.3 to 4.6% (ss_cold to ff_hot; it was up to 5.7%). The
   auto-zero loop's phase margin rose from 70.5 to 79 degrees at ff_hot. The drift over 16 mismatch samples at tt
   (silent_mv, in CI at da468e3) is 0.73 mV sigma against 0.35 before, since each mirror device has a quarter of the area. The
   core's square law at ss_cold went from 1.514 to 0.870 dB: with the delay cell alone (both edges, old mirrors)
   it read 1.108 dB and with the mirrors alone 1.354 dB, so the dip at 18.9 mV shrinks with the share of the
   charge that arrives after the window closes. The dip itself (design review, D12) is still there, at -0.87 dB.
   The headroom bench (``make headroom``'s integrator deck, schematic) gives the NMOS mirrors from 7.5 mV less Vds -
   Vdsat (M8 at ff_cold) to 10 mV more (M3 at ff_hot) than the table under Squarer and integrator, with M8 at -15
   mV at ss_cold against -10, and their cascodes M35 and M36 33 to 50 mV more (-72 mV at ff_hot against -105).

Drawn core
----------

The squarer, the integrator and the comparator are drawn in Magic by one script, ``layout/rx_core.tcl``, from the
kit's device generators. Each leaf is drawn in rows with a Metal3 vss rail along its bottom edge and a vdd rail
along its top, its signal inputs on the left edge, its outputs on the right, its bias currents at the top and its
clocks at the bottom. rx_core places the three leaves side by side on the vss row, 12 um apart, and joins them with
hand-placed paths (``make layout``). ``make extract`` takes Magic's extraction (capacitance only) through
``signoff extract`` and merges each device's fingers (``scripts/merge_fingers.tcl``), and every bench of
signoff/radar_rx.toml and signoff/rx_core.toml simulates that netlist in place of the three schematics.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Size (um)
     - Matching
   * - squarer
     - 83.0 x 75.6
     - lower pair ABBA with end dummies, quad as a two-row cross-quad with end dummies, both in one substrate ring
       with the loads (R5 and R6 as four bars each, interleaved ABBAABBA); coupling capacitors and gate resistors
       mirrored about the centre line
   * - integrator
     - 281.0 x 106.6
     - input pair ABBA in an n-tap ring, tails, mirrors and cascodes interleaved (ABCDDCBA for the four NMOS
       mirrors) with end dummies; auto-zero and steering switches as mirrored pairs; the MIM capacitors in a row of
       their own
   * - comparator
     - 148.3 x 88.0
     - MA1/MA2, MA3/MA4 and MINP/MINN each ABBA with end dummies, MA1/MA2 and MA3/MA4 in n-wells of their own
       (bulk on the tails); latch and resets mirrored about its centre line; R1/R2 and R3/R4 side by side between
       dummy strips

The block benches now instantiate rx_core as well, since its leaves are no longer cells of their own: the
front end loads the LNA with the whole core held in auto-zero, the loop and noise benches reach the integrator's
nets as xcore.xintegrator.NET (signoff maps them onto the extracted names), and the offset bench is one deck again,
the core between frames with its own follower holding vrst and the ramp driving vint through 5 kohm. It no longer
prints the comparator's own power, which the core's shared supply does not separate. The switch drivers moved into a
subcircuit of their own (rx_drivers in circuits/rx_channel.spice) and the frame fixture into
benches/sequencing.spice, so that the core bench sequences the core through the same kit cells as the channel.

What is not done: the common-centroid arrays are one row deep, each dummy and half of the comparator's pairs sits
in its own tap ring, the squarer's inputs come in from the left edge with unequal wires (ap/an 9.7/17.4 fF,
bp/bn 12.6/20.9 fF), the set-reset latch is not mirrored, and none of the leaves is compacted.

Magic wrote a resistor's pSD as a ring once its leaf had been loaded again
   rx_core's first GDS failed EXTB.c (EXTBlock to pSD) at 56 places in the comparator, whose own GDS was clean.
   The same rppd cell came out of one Magic session with pSD over its whole body in comparator.gds and as a ring
   round the body in rx_core.gds, and a second write of comparator.gds after rx_core had been drawn gave the ring
   too; drawing rx_core's paths had loaded the leaf again. rx_core is now drawn in a Magic of its own that reads
   the three leaves' GDS with ``gds readonly true``, so the leaves go into rx_core.gds exactly as they were
   checked.

Ports read 0.15 um off, and stale cells came back
   ``pin_at`` took a label's lower-left corner, which for a port drawn as a 0.3 um patch is 0.15 um off its
   centre; rx_core's first paths met the comparator's output stubs off centre and failed M2.b. It now takes the
   centre. A leaf's .mag left in build/layout from an earlier run was read back in place of the cell being drawn
   (no label D0, a cell on top of an identical copy), so ``make layout`` removes them first. Reading a device's
   labels once left the device cell open for editing; the labels and the cell's box are now read in one pass.

Magic's extraction ran four times slower than the schematic
   Magic extracts every finger of a generated transistor as a device of its own: 790 transistors where the
   schematic has 88. The core bench took 19 min 20 s at tt on that netlist against 4 min 30 s on the schematic.
   ``scripts/merge_fingers.tcl`` sums fingers with the same gate, bulk, length and source/drain nets into one
   device (w, ad, as, pd and ps added, ng counted) and drops dummies whose drain, gate and source are one net, as
   LVS does; every capacitor stays. The merged netlist runs in 5 min 9 s. ``signoff extract`` on a configuration
   that names the merged netlist hands that netlist back, so make extract takes Magic's own from
   ``layout/extract.toml``. A first version counted lines instead of adding ng, so merging twice set ng to 1, and
   the benches run on that netlist read a 1346% gating leak; the merge now adds ng and has a test for merging
   twice.

   The two netlists do not simulate alike. On the core bench at tt Magic's per-finger netlist gives vint30 =
   203.7 mV and the merged one 261.2 mV (before the second layout pass), 2.1 dB apart at every amplitude, with the
   same operating point to 0.1 mV. One nmos and one pmos of 24 fingers against 24 single fingers with the
   extracted areas agree to 0.1% in DC and at 3.7 GHz small-signal, and the merged run moves by 0.3% with a 10 ps
   maximum step or reltol 1e-5. Putting only the squarer's devices back as fingers gives 226.8 mV, so the
   difference sits in the squarer's large-signal behaviour at 3.7 GHz. We have not found its cause. The
   sign-off simulates the merged netlist, which describes each device as its schematic does; the per-finger
   figure is the lower bound a review should keep in mind.

Extraction cost the core 2 to 3 dB of conversion and moved the pedestal by +3 mV
   The core bench at tt read vint30 = 385.5 mV and a zero frame of -0.27 mV on the schematic, and 261.2 mV and
   -2.71 mV on the first extracted core. Runs with the capacitors of one group of nets deleted from the extracted
   netlist located the loss: those on xintegrator.o gave 333.5 mV, those on sqp, sqn, gl and gr 298.7 mV, those
   on vint 335.9 mV. The output cascodes M24 and M25 carried Metal2 on both source and drain, which coupled 55 fF
   from o to their sources. The integrator's second layout pass keeps o's tracks off its neighbours' Metal2,
   leaves the cascodes' source stripes on Metal1 and balances gl and gr: o 115.5 to 54.6 fF, gl/gr 30.9/39.1 to
   29.8/29.4 fF, and vint30 = 299.0 mV. We then halved the transconductor's degeneration (R2, rhigh 8/2.4 to 8/1.2
   um), which at tt alone gave +1.3 dB (346.7 mV). Two more trials on top of it, at ss_hot where the detect
   margin is least, were not kept: taking out C6 (24 fF) raised the 10 mV echo by 0.6 dB but the pedestal with
   it, and 300 fF more on each input coupling capacitor raised it by 0.1 dB only, so the gates' divider is not
   where the signal goes.

   The zero frame then read +2.94 mV. Deleting the couplings of the six switch phases to every signal net took it
   to -0.23 mV, and those of gate and gate_b alone to +0.30 mV, while the az and rst phases' own couplings moved
   it by 0.5 mV or less. gate coupled 1.07 fF to o and gate_b 0.33 fF, so each gate edge left a net charge on the
   integration node; 0.74 fF more from gate_b to o in the bench gave +0.37 mV. The integrator's third layout
   pass runs both phases past o alike.

The squarer's 3.7 GHz nodes cost more at the slow corners
   At ss_cold the core bench read vint30 = 364.6 mV and a square-law error of 1.600 dB, over the core's 1.5 dB row;
   deleting the extracted capacitors on the squarer's inputs, its gates (gap, gan, gbp, gbn) and its tails (xp,
   xn) gave 446.4 mV and 1.132 dB. Each dB lost before the squaring is two after it, and at the slow corners the
   LNA's loads are larger, so the same wiring takes more there. 140 fF more on each coupling capacitor gave 0.4 dB
   only, so the gates' divider is the lesser part. The squarer's RF pass brings each input in at its capacitor,
   leaves each gate from the plate's corner nearest its transistors, shortens the tail tracks and moves the ring's
   vss strap out from under the capacitors: ap/an 10.1/18.0 to 9.3/11.6 fF, bp/bn 13.2/21.3 to 10.8/14.9 fF, the
   gates from about 20 to 17 to 18 fF, xp/xn from 24.6 to 22.3 fF, and 377.9 mV and 1.571 dB at ss_cold. The inputs
   stay unequal because all four ports sit at the left edge; the gates' remaining 8 fF to vss is mostly the
   coupling capacitors' Metal5 bottom plates, which face the gates in the schematic.

Where the drawn core stands
   With the squarer's RF pass and the degeneration halved, the chain at ss_cold reads a square-law error of 1.269
   dB (1.02 dB on the schematic) and vint30 = 205.5 mV, and detect at ss_hot a margin of 6.07 mV (12.2 mV on the
   schematic), under its 7.5 mV row. R2 at 1.8 um instead of 1.2 um was worse on both (1.537 dB, 4.63 mV), and on
   the core bench at ss_cold it left the error where it was (1.582 against 1.571 dB), so the core's compression
   there is the squarer's, not the transconductor's. R2 stays at 1.2 um. detect_margin and the core's
   core_square_law at ss_cold are pending with these figures. The next steps are the coupling capacitors turned
   round, so that their Metal5 bottom plates load the inputs and not the gates (about 8 fF of each gate's 17 fF),
   the inputs brought into the squarer symmetrically from both sides, and a look at why Magic's per-finger netlist
   reads lower.

CI took 38 minutes with the extracted core
   The first CI run with the extracted core (commit 0943141) took 38 min 43 s on 8 cores, against 26 min 39 s on the
   schematics. The offset bench now simulates the whole core instead of the comparator alone, about 113 s a run over
   35 runs (44 s before), and the chain benches run about 15% longer. We stepped the offset bench's fine ramp at 0.1
   mV instead of 0.05 mV (half its length; the offset's spread is 1.15 mV) and run the two configurations side by
   side in make check. The next run (78ca752) took 38 min 35 s, with three schematic runs of ours beside it at the
   end; the 30-minute aim is missed. The remaining time is in detect (16 mismatch samples and five corners, about 6
   min a run) and the offset's 30 samples.

DRC and LVS on the way
   Every failure below was met while drawing the leaves, each with its cause and fix; none is left.

   - Kit transistors with their own tap ring and one-sided gate contacts (pSD.i, pSD.j): a gate contact on one
     side pulls the ring in until pSD no longer covers the gate. The comparator keeps both contacts on Metal1
     (viagate 0) and moves the ring out (diff_gate_space 0.3); the squarer draws its own rings.
   - M2.b beside generated gates: the generator's gate via strip sits 0.15 um from the drain's Metal2. Gates are
     taken up on Metal1 (viagate 0, botc 0).
   - Minimum areas (M1.d, M2.d, M3.d, M4.d) and via endcaps (V1.c1 to V4.c1, M2.c1 to M5.c1): bare 0.26 um via
     stacks, gate pads, and the rppd cell's small Metal2 heads. Every via gets a 0.29 um or larger pad on each metal
     it passes, and every pad a wire.
   - NW.b1 between the integrator's two PMOS rows: one n-well box covers both. CntB.a1/b/b2 where a tap strip met
     R2's own ring: the strip stops short and joins the ring on Metal1.
   - LVS, "port vdd lacks 6 sg13_lv_pmos body": tap trunks without Via3 left the switches' n-well floating. Every
     tap stack reaches Metal4.
   - LVS, the coupling capacitors' plates cut off (gap, gan, gbp, gbn, and C6 in the integrator): Metal5 tabs that
     stopped 0.25 um short of the plate. The tabs now land on it.
   - LVS, ideal elements: the schematics still held their cparasitic wire loads, which extraction now gives; they
     were removed from the three sheets.
   - rx_core, ib_cmp shorted to vdd: its via stack sat on the comparator's port label, under the leaf's vdd rail.
     The bias ports now leave on Metal2 past the leaf's top edge before climbing to Metal4.
   - rx_core, M2.b at the comparator's edges: 0.5 um paths on stubs 0.6 um apart. The top-level paths are 0.3 um,
     as the leaves' stubs are.
   - The squarer's and the comparator's sheets first netlisted net1 to net6 for internal nets: a wire's lab
     attribute does not name its net in xschem, so those nets carry lab_wire labels.

Crossed corners
---------------

The five locked corners pair slow transistors with slow passives and fast with fast. The specification's supply and
temperature ranges also allow crossings, and we run four of them outside the locked set. They are defined in
``benches/crossed/crossed.toml``, which includes the project's configuration and stays out of signoff/, so CI never
runs them. ``make crossed`` runs each block's shortest bench once at every crossing, two simulations at a time (about
ten minutes). The passives (resistors, capacitors and bipolars) take one kit corner together.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - Supply
     - Temperature
     - Reason for the ends
   * - ss_bcs_cold
     - ss
     - bcs
     - 1.08 V
     - -10 C
     - Low gm and low resistance give the least gain in every resistor-loaded stage. ss_cold already holds the
       least LNA gain, detect margin, headroom and comparator speed, so the crossing takes its supply and temperature.
   * - ff_wcs_cold
     - ff
     - wcs
     - 1.32 V
     - -10 C
     - High gm and high resistance give the most gain and the largest drops across the loads. ff_cold already holds
       the gain maximum and the top of the square law.
   * - ff_hot_1v08
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - Fast and hot transistors, with the most bias current and leakage, at the least supply.
   * - ss_cold_1v32
     - ss
     - wcs
     - 1.32 V
     - -10 C
     - Slow and cold transistors, with the least current, at the most supply.

A first run on the schematic at commit 5def532, before the bias, LNA, squarer and integrator changes of this round,
missed one row: after the 100 mV echo the 10 mV echo was missed at ss_bcs_cold (margin -1.2 mV), the same
overload recovery that then failed at ss_cold too. The integrator's reset of the dump node and its own auto-zero
capacitor mended both. The run below is on the schematic of the merged design at commit 12ef431 (``make crossed``).
Rows are the locked ones, and for the comparator the project's budgets (rows comparator_kickback and
comparator_decision). Every row is met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_bcs_cold
     - ff_wcs_cold
     - ff_hot_1v08
     - ss_cold_1v32
   * - frontend
     - S11 (dB)
     - -14.7
     - -15.3
     - -15.3
     - -14.8
   * -
     - gain (dB)
     - 14.60 to 15.08
     - 14.64 to 15.95
     - 14.64 to 15.33
     - 14.63 to 15.85
   * -
     - NF at 4 GHz (dB)
     - 3.11
     - 2.92
     - 3.76
     - 2.95
   * - startup
     - settling (us)
     - 0.58
     - 0.39
     - 0.23
     - 0.61
   * - bias
     - loop gain
     - 0.36
     - 0.34
     - 0.32
     - 0.35
   * - loops
     - phase margin (deg)
     - 72.7
     - 82.6
     - 73.3
     - 81.6
   * - offset
     - vrst (mV)
     - 340
     - 412
     - 415
     - 402
   * -
     - kickback (mV)
     - 0.31
     - 0.70
     - 0.44
     - 0.52
   * -
     - decision at 1 mV (ps)
     - 776
     - 268
     - 403
     - 411
   * - overload
     - errors
     - 0
     - 0
     - 0
     - 0
   * -
     - margin of the 10 mV echo (mV)
     - 20.3
     - 32.7
     - 15.6
     - 29.0
   * -
     - silent frame after it (mV)
     - -0.15
     - -2.24
     - -0.15
     - -1.50

The offset rows need mismatch samples and are left out of this run, which takes the nominal offset (0.04 mV at
every crossing).

Extraction check
----------------

The core is signed off on ``build/extracted/rx_core_merged.spice``, Magic's extraction with the fingers of each
device merged into one device of the schematic's w and ng. ``make extract-check`` runs the core bench on that
netlist and on a per-finger one (``build/extracted/rx_core_fingers.spice``) at tt and ss_cold, two runs at a time,
and writes vint - vrst of both at every amplitude, with their difference in dB, to
``build/extract_check/table.txt``. The configuration is ``benches/extract_check.toml``, which CI does not read.
The target fails when the two netlists are more than 0.2 dB apart at any amplitude or a run printed no figures.
Both netlists come from Magic's ``build/extracted/rx_core.spice`` through ``scripts/merge_fingers.tcl``.

The per-finger netlist keeps every finger on its own line with its own nets, orientation, areas and perimeters,
and writes it as its share of its device: w and ng of the whole device, m = 1/ng, and areas and perimeters times
ng. The kit's model evaluates that as the device split ng ways, so the check still sees a finger that joins the
wrong device, a swapped finger whose areas are not turned round, or a junction that the merge loses.

Per-finger netlists carried each device's gate fringe once a finger
   Magic's per-finger netlist read 2.1 dB below the merged one at every amplitude, which the Drawn core section
   left open. The kit's model card divides the outer gate fringe by the finger count (cfrw = 2e-16/ng F per um of
   finger width on nmos, 1e-16/ng on pmos), and PSP multiplies a finger's fringe by ng, so a device gets 0.2 fF
   (nmos) or 0.1 fF (pmos) per um of finger width on each side whatever its finger count. Magic writes every
   finger as a device of ng = 1, so each finger carries the fringe the kit gives a whole device, and every device
   of the core carries ng times the kit's fringe. Summed over the merged netlist that is about 190 fF more in
   the per-finger netlist, among them 14.4 fF on each of the squarer's upper gates (gbp, gbn), 10.8 fF on each
   tail (xp, xn), 18.2 fF on o and 8.1 fF on vint. The fringe is a fixed capacitance, so it leaves the operating
   point alone and loads the squarer's 3.7 GHz nodes and the integration nodes.

   The fringe bench shows it on one of the squarer's 20/0.3 um, 10-finger devices (``signoff sim
   benches/extract_check.toml fringe --corner tt --samples 0`` at af504ab): the same 748.89 uA each way, a gate
   capacitance at 3.7 GHz of 45.29 fF as one device and 52.45 fF as ten single fingers, and a gate-drain
   capacitance of 18.71 and 22.38 fF. The difference is about nine fingers' 0.4 fF a side. Written as ten shares the
   fingers give 45.29 and 18.71 fF, the device's own figures. The earlier comparison of a 24-finger device with 24
   single fingers (Drawn core) reported agreement in DC and at 3.7 GHz small-signal. The fringe leaves the current
   alone and shows in the gate and drain capacitances, as here.

   The layout is drawn by the kit's device generators with the schematic's w and ng, LVS matches them device for
   device, and the kit models such a device as one instance with that ng. The merged netlist therefore describes
   the layout as the kit models it, and Magic's per-finger netlist overstates the fringe of every multi-finger
   device. The merged netlist stays the one signed off. The per-finger netlist of the check is Magic's with each
   finger written as its share, and on the core bench it reads the same as the merged netlist to the last digit
   printed (table below).

Devices whose drain and source are one net took their net's Metal1 as source junction
   The dummy switches that take back the switches' charge on vint (M46) and on gl and gr (M29, M28) have drain
   and source on one net, and Magic wrote that net's whole Metal1 as their source junction: 6.66, 6.58 and 4.38 um2 with 76.5, 70.0
   and 48.0 um of perimeter, where each end of the finger has w x 0.34 um (0.272 and 0.17 um2) drawn. That is
   about 8, 8 and 5.5 fF of nonlinear junction that does not exist, unequal between the held gates.
   ``scripts/merge_fingers.tcl`` now gives such a finger the end diffusion that the kit's model gives a single
   finger, w times z1 = 0.34 um and a perimeter of 2 (w + 0.34 um), before it merges or writes shares. For all
   three it equals what Magic reads for the same finger's drain (0.272 um2 and 2.28 um for M46, 0.17 um2 and 1.68
   um for M29 and M28). A device of more than one finger with drain and source on one net stops the script,
   because its share of the net's diffusion would need the drawn geometry.

The check at 3679021 (``make extract-check``, 25 min: each per-finger run about 20 min and each merged run 3.5
min) reads:

.. list-table::
   :header-rows: 1

   * - Corner
     - Echo (mV)
     - Per-finger (mV)
     - Merged (mV)
     - Difference (dB)
   * - tt
     - 3.00
     - 4.21
     - 4.21
     - 0.000
   * - tt
     - 3.78
     - 6.49
     - 6.49
     - 0.000
   * - tt
     - 4.75
     - 10.15
     - 10.15
     - 0.000
   * - tt
     - 5.99
     - 15.86
     - 15.86
     - 0.000
   * - tt
     - 7.54
     - 24.88
     - 24.88
     - 0.000
   * - tt
     - 9.49
     - 39.08
     - 39.08
     - 0.000
   * - tt
     - 11.94
     - 61.06
     - 61.06
     - 0.000
   * - tt
     - 15.04
     - 95.54
     - 95.54
     - 0.000
   * - tt
     - 18.93
     - 149.59
     - 149.59
     - 0.000
   * - tt
     - 23.83
     - 236.79
     - 236.79
     - 0.000
   * - tt
     - 30.00
     - 371.18
     - 371.18
     - 0.000
   * - ss_cold
     - 3.00
     - 4.77
     - 4.77
     - 0.000
   * - ss_cold
     - 3.78
     - 7.16
     - 7.16
     - 0.000
   * - ss_cold
     - 4.75
     - 10.94
     - 10.94
     - 0.000
   * - ss_cold
     - 5.99
     - 16.90
     - 16.90
     - 0.000
   * - ss_cold
     - 7.54
     - 26.22
     - 26.22
     - 0.000
   * - ss_cold
     - 9.49
     - 40.82
     - 40.82
     - 0.000
   * - ss_cold
     - 11.94
     - 62.80
     - 62.80
     - 0.000
   * - ss_cold
     - 15.04
     - 92.06
     - 92.06
     - 0.000
   * - ss_cold
     - 18.93
     - 130.77
     - 130.77
     - 0.000
   * - ss_cold
     - 23.83
     - 245.69
     - 245.69
     - 0.000
   * - ss_cold
     - 30.00
     - 387.29
     - 387.29
     - 0.000

The runs before the change used the netlists of 3cfe990: Magic's per-finger netlist as it wrote it, and the merge
of that commit, which kept the tied devices' Metal1 junctions (``signoff sim benches/extract_check.toml core
--corner CORNER --samples 0 -D netlist=NAME`` on copies of both, with the configuration of af504ab). The runs
after are those of the check above.

.. list-table::
   :header-rows: 1

   * - Core bench
     - Per-finger, before
     - Merged, before
     - Per-finger, after
     - Merged, after
   * - vint30 at tt (mV)
     - 282.23
     - 361.65
     - 371.18
     - 371.18
   * - vint30 at ss_cold (mV)
     - 296.77
     - 377.91
     - 387.29
     - 387.29
   * - square-law error at tt (dB)
     - 0.341
     - 0.294
     - 0.313
     - 0.313
   * - square-law error at ss_cold (dB)
     - 1.438
     - 1.571
     - 1.528
     - 1.528

Before, the two netlists were 2.15 to 2.27 dB apart from 9.5 to 30 mV at tt, and 1.94 to 3.47 dB at ss_cold,
where the dip described below falls at a different amplitude on each. They were further apart at the smallest
echoes (3.9 dB at 3 mV at tt), where the zero frame (-0.40 against +0.23 mV at tt) weighs on vint - vrst. The tied
junctions alone moved the merged netlist by +0.23 dB at 30 mV at tt and +0.21 dB at ss_cold, and the square-law
error at ss_cold from 1.571 to 1.528 dB. The core bench still misses its 1.5 dB row at ss_cold. Its worst point is
the 18.9 mV echo at -1.53 dB (vint - vrst = 130.8 mV), the dip that the design review (finding D12) traces to the
comparator's input device MA1 turning off on vint, while the 30 mV point is at -0.07 dB.

The signed-off netlist with the tied junctions mended gives the following at 3679021 (``signoff sim
signoff/rx_core.toml core --corner ss_cold --samples 0`` and ``signoff sim signoff/radar_rx.toml detect --corner
ss_hot --samples 0``, extracted core, schematic LNA and bias):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Value
   * - core, ss_cold
     - square-law error (worst point)
     - 1.528 dB (-1.53 dB at 18.9 mV)
   * - core, ss_cold
     - vint30 and zero frame
     - 387.29 mV, +0.70 mV
   * - detect, ss_hot
     - errors, misses, false fires
     - 0, 0, 0
   * - detect, ss_hot
     - margin_mv
     - 6.75 mV
   * - detect, ss_hot
     - echo_mv (vint - vrst at 10 mV)
     - 21.75 mV
   * - detect, ss_hot
     - silent_mv
     - +0.58 mV

CI time
-------

CI runs every bench of signoff/radar_rx.toml at the five corners and the core bench of signoff/rx_core.toml at its
three, and detect and offset also over their fixed-seed mismatch samples. It must finish in 120 minutes on two
cores, 240 CPU-minutes, and the benches that exist now must take no more than 150 of them, so that the model bench
and its planted fault fit beside them. A clean-clone run at fe2ca61 took 303 CPU-minutes, most of it in detect (21
runs) and offset (35 runs). Every figure below is from ``signoff sim`` on the merged extracted core that
``make build`` gives at these commits, one bench at one corner per call with ``--samples 0`` unless a note says
otherwise. "Before" is commit 3cfe990 and "after" is 39412bd (offset b9241a1). Up to three runs went side by side
on a shared machine, so the times carry 10 to 20% of noise (detect at tt took 234 and 272 s in two runs of the
same deck).

Where a chain frame spends its time steps
   We timed one detect run at tt at commit 3cfe990 (``signoff sim signoff/radar_rx.toml detect --corner tt
   --samples 0``) with a ``wrdata`` of the transient's own time vector added to the table while profiling. The
   run took 288 s and 34,260 time points: 2,590 in each frame with an echo and 1,730 in each silent frame. The
   points fall as follows (points per ns of frame time, cycle 0 of a frame at 0 ns, averaged over the silent
   frames 9 to 14 and the echo frames 1 to 7):

   =====================================================  ============  ===========
   part of a frame                                        silent frame  echo frame
   =====================================================  ============  ===========
   a clock period with nothing else in it                 30            30
   0 ns, auto-zero and reset released                     88            88
   8 ns and 12 ns, gate open and gate close               63, 65        (in pilot)
   18 ns, strobe                                          68            69
   21 to 22 ns, capture, auto-zero and reset asserted     41, 82        37, 78
   6 to 11 ns, the pilot's window around the echo         30            211
   whole frame                                            1,730         2,590
   =====================================================  ============  ===========

   Within each 1 ns clock period the half holding an edge takes about 25 points and the other half 5 (the
   100 ps maximum step). A rising edge takes 6 points in the source's 50 ps ramp, whose two corners are
   breakpoints after which ngspice restarts from a 1 to 2 ps step, then about 17 points over the next 200 ps, while
   the kit's clock buffer and the sequencer's bridge switch, and then the step doubles up to the cap. So the 48
   clock edges hold about 1,200 of a silent frame's 1,730 points, the sequencer's events about 290, and the
   pilot about 860 more in an echo frame (5 ps steps over 5 ns).

   Three changes of the clock were tried on a 114 ns excerpt of the same deck (two echo frames, ngspice run
   directly on the deck that signoff wrote, counting accepted time points and iterations with ``rusage``): 5,832
   points and 22,518 iterations as it stands; edges of 150 ps instead of 50 ps, 5,604 points and 22,483 iterations
   (no faster); a clock without breakpoints (tanh edges of the same rise time from a behavioural source), 5,044
   points but 26,178 iterations and 19% slower. With the maximum step and pilot window below, a 400 ps falling edge
   (the sequencer acts on rising edges) took 4,922 points and 21,282 iterations against 4,987 and 20,270. The
   buffer makes its own edge whatever the source's, so the clock edges stay as they are.

Maximum step and pilot window
   Two cuts were kept, each checked on its own in detect at tt and ss_cold against the run before it. The
   transient's maximum step went from 100 ps to 1 ns, which lets the step grow between clock edges (the next
   edge's breakpoint still bounds it), and the pilot's window went from exp(-(t/2.0 ns)^8) to exp(-(t/1.6 ns)^8)
   around each echo's centre: the echo's envelope is 12% of its peak at 1.3 ns, where the narrower window is still
   0.83, and 2% at 1.8 ns.

   =====================================  =======  =========  =========  ======  ==================  =======
   detect                                 echo_mv  margin_mv  silent_mv  points  silent, echo frame  CPU (s)
   =====================================  =======  =========  =========  ======  ==================  =======
   tt, as it was (3cfe990)                38.598   23.595     0.2871     34,260  1,727, 2,586        288
   tt, shared echo and pilot definitions  38.607   23.603     0.2871     34,287  1,727, 2,589        261
   tt, and maximum step 1 ns              38.606   23.603     0.2848     30,888  1,504, 2,381        232
   tt, and pilot window 1.6 ns            38.608   23.604     0.2848     29,589  1,504, 2,219        235
   ss_cold, as it was                     27.796   12.792     0.5023     32,621  1,618, 2,491        307
   ss_cold, and maximum step 1 ns         27.791   12.788     0.5057     29,826  1,430, 2,323        251
   ss_cold, and pilot window 1.6 ns       27.793   12.790     0.5057     28,511  1,430, 2,158        242
   =====================================  =======  =========  =========  ======  ==================  =======

   Detection errors stayed at 0. Every other chain bench was then run at tt and ss_cold with both cuts, against
   its run at 3cfe990. The largest moves were 0.34% in an echo output (squarelaw's vint_02_mv at ss_cold, 4.362 to
   4.347 mV), 0.015 dB in a square-law error (core at ss_cold, 1.571 to 1.556 dB, and squarelaw at ss_cold, 1.269
   to 1.254 dB), 0.006 mV in a pedestal or memory, 0.025 mV in a margin (ripple at tt, 13.671 to 13.646 mV) and
   0.01 percentage points in gating's leak, with the same detection errors. The ripple and squarelaw runs at
   ss_cold took no less CPU time than before (184 and 202 s, 270 and 271 s), within the noise of a shared machine:
   on a 114 ns cut of the ripple deck at tt, ngspice run directly, the 1 ns step took 4,955 points and 20,489
   iterations against 5,496 and 21,772 at 100 ps.

   A window of 1.4 ns was tried after these and not kept. It took 2 to 3% fewer points (detect at tt 29,589 to
   28,768), but the 3.00 mV echo read higher, squarelaw's vint_01_mv at ss_cold by 1.02% (2.919 to 2.949 mV) and
   core's at tt by 0.72%, and the square-law errors rose by 0.007 to 0.025 dB.

Frames that were cut, and one that had to stay
   Overload now starts with its 100 mV echo in frame 0 instead of after a quiet frame (182 to 134 ns), and power
   takes its open gate in frame 0 (102 to 54 ns). Neither frame measures a pedestal after a quiet one. At tt and
   ss_cold, against 3cfe990, overload's echo and margin moved by 0.03 mV, its silent frame by 0.001 mV and
   overload_mv by 0.2 mV of 602 mV, and power's total_mw by 0.0003 mW. Overload runs 17 to 26% faster and power
   36%.

   We also dropped the settling frame of squarelaw (and so of core), which would have made frame 0 the zero frame.
   At tt zero_mv rose from 0.260 to 0.418 mV and the square-law error fell from 0.309 to 0.234 dB, because the
   first frame after reset does not yet sit where later frames do, and every point of the fit is taken against
   the zero frame. Both moves are past the limits (0.1 mV and 0.05 dB), so squarelaw, core and gating (whose zero
   frame would have moved the same way) keep their settling frame.

Offset by bisection
   The offset bench found the trip point with a coarse ramp of 1 mV a strobe and a fine ramp of 0.1 mV a strobe,
   two transients of 140 and 172 ns, and timed the decision in a third, 44 ns long, at a 5 ps maximum step. Each of
   the three starts from an operating point that takes about 4 s: the core's floating nodes with auto-zero
   released defeat gmin and source stepping every time, and ngspice falls back to its 10 us transient operating
   point. The bench now runs one transient of 12 strobes, 16 ns apart, and stops it after each strobe (``stop when
   time = ...``, then ``alter`` of the level source and ``resume`` in the control loop). Strobes 1 to 10 bisect
   the trip point between -8 and +8 mV to 0.016 mV, strobe 11 sits 20 mV below the result and strobe 12 1 mV above
   it, and the decision of strobe 12 is timed under a 7.4 GHz pilot switched on from 179.5 to 183.5 ns. Each level
   settles for 12 ns before its strobe (11 ns before strobe 12, as in the old decision run). The kickback is taken
   during the lowest strobe that fired. Around the timed decision the pilot holds the step at 4.4 ps (median, 9 ps
   at most, nominal sample at tt), against 50 ps elsewhere.

   The pilot's window is a PWL source, not a function of time in the pilot's own expression. With the latter one
   mismatch sample (22) failed its operating point, because the 10 us transient operating point ran the
   behavioural source through 181 ns of its own time and switched the pilot on.

   Over the 30 mismatch samples at tt (``signoff sim signoff/radar_rx.toml offset --corner tt --samples 30``,
   with ``-j 3`` on the ramps at 3cfe990 and ``-j 1`` on the bisection):

   ============================  ==========  ===========
   offset, 30 samples at tt      fine ramp   bisection
   ============================  ==========  ===========
   mean (mV)                     0.418       0.429
   sigma (mV)                    1.1475      1.1441
   nominal sample (mV)           0.782       0.758
   CPU a run (s)                 71          26
   ============================  ==========  ===========

   The two agree within 0.055 mV on 29 samples (mean difference 0.002 mV), about what the fine ramp's own step (0.1
   mV, read at its midpoint, so 0.05 mV either way) and the bisection's 0.016 mV allow, and three of them differ by
   0.050 to 0.055 mV. Sample 1 differs by 0.267 mV (ramp -0.259 mV, bisection 0.008 mV). There the ramp deck
   disagrees with itself: its coarse ramp decided low with -0.10 mV across the comparator's inputs, its fine ramp
   high at -0.21 mV, each after its own operating point. The bisection gives 0.008 mV whether its operating point
   is taken at 0, -0.56 or -8 mV, so we take the fine ramp's figure for that sample as the outlier, with its cause
   not found. The kickback moved by at most 0.0125 mV (-0.2 to +2.1%) and the decision at 1 mV overdrive by -3.4 to
   +0.8% (925 to 929 ps in the nominal sample). Stepping from 1 mV below the trip point instead of 20 mV made the
   decision 4 to 7% faster, so the bench keeps the 20 mV step of the ramp deck's decision run. At ss_cold, without
   mismatch, the offset moved from 0.682 to 0.695 mV, the kickback from 0.4216 to 0.4232 mV and the decision from
   1,889 to 1,885 ps, and the run took 35 s instead of 93 s.

Decision time in detect, and the pilot's frequency
   The decision time (strobe_to_dout_ps) came from a ``meas`` from the ninth strobe at the switch to dout's first
   fall, and dout holds the last decision, so a run whose echo frames missed read a negative time or failed the
   measure and voided the run. It is now measured in scripts/chain_measure.tcl from decision.txt, which the deck
   writes on the simulator's own time points (the 0.1 ns grid of chain.txt would put 50 ps of error on each edge):
   for each frame that fired and whose dout rose after its own strobe at the switch, the time from that strobe to
   dout crossing half the supply, and the largest of these is printed. A frame that fired after a frame that fired
   has no edge of its own and is not counted, and a run in which no frame fired prints no decision figure, only a
   line that says so, and keeps its other figures. dout starts low from the operating point, so in detect the
   figure is now frame 0's rising decision, 735.5 ps
   at tt and 1,382 ps at ss_cold, where the old figure was frame 8's falling one (935.9 and 1,669 ps).

   The echo, its window and the pilot are defined once in benches/sequencing.spice. Each chain deck sets
   carrier_hz beside its echoes (3.7 GHz) and pilot_hz (7.4 GHz), the chain's input match is taken at
   carrier_hz, and a deck whose pilot_hz is below twice its carrier_hz stops at setup: the resistor rpilot_check
   takes the value 1 + 0*sqrt(pilot_hz - 2*carrier_hz), which is nan there. Tried on detect's deck with pilot_hz
   = 7.3 GHz, ngspice stopped with "Error on line 85 ... rpilot_check pilot_check 0 -nan" and exit code 1. Moving
   to the shared definitions moved detect's echo_mv at tt by 0.009 mV (the carrier as 2 pi times 3.7 GHz instead
   of 2.3248e10 rad/s).

Cost of each bench, and what is left
   The table gives each bench's CPU time a run (user time of one ``signoff sim`` of one bench at one corner, in
   minutes) before, at 3cfe990, and after these changes, and from them the CPU-minutes of a CI run: the corners at
   the mean of tt and ss_cold, and the mismatch samples at tt (offset at the mean of its 30-sample runs, 71 and
   26 s). Sequencer and flow run once and have no corners. Other corners than tt and ss_cold were not timed.

   =========  ======  =========  ==============  ========  =============  ==============  =============
   bench      runs    before tt  before ss_cold  after tt  after ss_cold  CPU-min before  CPU-min after
   =========  ======  =========  ==============  ========  =============  ==============  =============
   detect     5 + 16  4.77       5.12            3.89      4.04           101.0           82.1
   offset     5 + 30  1.45       1.55            0.59      0.58           42.9            15.9
   squarelaw  5       4.26       4.50            3.75      4.51           21.9            20.7
   gating     5       2.60       2.23            2.24      2.04           12.1            10.7
   overload   5       1.26       1.27            0.93      1.06           6.3             5.0
   ripple     5       3.06       3.06            3.11      3.37           15.3            16.2
   power      5       0.82       0.91            0.52      0.59           4.3             2.8
   frontend   5       0.14       0.17            0.14      0.17           0.8             0.8
   startup    5       0.31       0.30            0.31      0.30           1.5             1.5
   bias       5       0.04       0.03            0.04      0.03           0.2             0.2
   loops      5       0.16       0.20            0.16      0.20           0.9             0.9
   noise      5       0.32       0.33            0.32      0.33           1.6             1.6
   sequencer  1       0.30       -               0.30      -              0.3             0.3
   flow       1       7.97       -               7.97      -              8.0             8.0
   core       3       3.87       3.90            3.12      3.42           11.7            9.8
   total                                                                  228.7           176.4
   =========  ======  =========  ==============  ========  =============  ==============  =============

   The clean-clone CI run at fe2ca61 took 303 CPU-minutes for what this table puts at 229, since CI runs eight
   at a time (detect took about 6 minutes a run there against 4.8 here). At the same ratio the benches as they are
   now would take about 230 CPU-minutes in CI, well over the 150 they were to fit in, and the model bench and its
   fault (about 40) would bring CI to about 270, over the 240 CPU-minutes that two cores finish in 120 minutes.

   What is left is the chain's clock. After these cuts a silent frame takes about 1,500 time points, of which the
   48 clock edges hold about 1,200 (25 an edge: 6 in the source's ramp, about 10 while the kit's clock buffer
   switches, and the rest while the step grows back), and every chain run is a whole number of 24-cycle frames
   that the locked rows fix. A time point costs about three Newton iterations of the whole channel, and the
   iterations, not the matrix, take the time. Neither slower nor breakpoint-free clock edges helped (above), so
   none of the settings tried here takes much more out of the chain benches.

CI still over its budget
   The clean-clone run of ``.ci/run`` at 6c79aae, with the cuts above, the model bench and its planted fault,
   took 45 min 7 s of wall time for ``make check`` on 8 cores and 295.4 CPU-minutes by the shell's ``times``,
   against 240. The two configurations run side by side, so up to 16 runs shared the 8 cores, and a detect run
   took up to 9.0 minutes of wall time against 3.9 run alone. The CPU time itself also rose under the full load:
   the benches that make up 176 CPU-minutes when timed one to three at a time, with the model bench and its fault
   (about 15 minutes each run alone) and the builds, flow, DRC and LVS, came to 295 in CI. Detect, whose 21 runs
   of 16 frames the locked rows fix, is half of it, and within a frame the 48 clock edges hold most of the time
   points. The budget stays open in signoff/pending (ci_budget). With the positions bench (five runs of seven
   frames) the clean-clone run at da468e3 took 51 min 16 s and 320.7 CPU-minutes.

Model
-----

The real-number model (model/, ``make model``) is the channel at envelope level in SystemVerilog, stepped on a
10 ps sample clock, with the sequencer itself (rtl/rx_sequencer.sv) for the frame timing. Its blocks and their
equations:

=====================  =======================================================================================
Block                  Equation
=====================  =======================================================================================
LNA                    the squarer's input envelope is G times the echo's envelope at rf_in, through one pole
                       of 1 / (2 pi (f_high - 3.7 GHz))
Squarer                vsq = k vc^2 (1 - 1 / sqrt(1 + (V / vc)^2)), the carrier average of k v^2 / (1 + (v /
                       vc)^2), which is k V^2 / 2 for V << vc; then the output pole
Coupling, auto-zero    the held gates see coupling_gain (vsq - vsq at the end of auto-zero), drooping with 1 us
Integrator             dvint = (Gm T / C) / T (1 - vint / vs) vg dt in the window, leak_ratio of it outside,
                       the pedestal when the gate closes, vint = vrst while reset is asserted
Comparator             fires at the strobe when vint - vrst exceeds 15 mV plus its offset
Switch drivers         az, reset, gate and strobe reach the core switch_delay after the sequencer
=====================  =======================================================================================

The model bench (``tclsh scripts/model_bench.tcl``, bench ``model`` with cell lna, rx_core and bias) takes every
parameter from runs at the corner on the netlists that are signed off, in its own decks:

==================================================  ===================================================================
Parameter                                           Where it comes from
==================================================  ===================================================================
lna_gain_db, lna_band_high_ghz                      .ac of the LNA schematic loaded by the extracted core in auto-zero:
                                                    (outp - outn) / rf_in at 3.7 GHz and its upper 3 dB edge
squarer_conversion_v_per_v2, squarer_compression_v  the extracted core driven at its ports with the LNA's own phasors
                                                    and DC levels (through the LNA sheet's loads) and the real bias
                                                    block: area of sqp - sqn less the zero frame's, at 6 and 30 mV
output_pole_ns                                      delay of that area's centre behind the echo's, at 20 mV
coupling_gain                                       area of xintegrator_gr - xintegrator_gl over that of sqp - sqn
leak_ratio                                          an echo 5 ns after tx (3 ns before the window) against the 20 mV
                                                    echo in the window: the held gates' areas in and out of the window
                                                    and vint above the zero frame
gm_t_over_c, integrator_compression_v               the 20 and 30 mV echoes in the window, with that leak
pedestal_mv                                         vint - vrst of the zero frame
comparator_offset_mv                                DC balance of the preamplifiers (xcomparator_pre_p, pre_n)
switch_delay_ps                                     gate_sw against the ideal window around the 20 mV echo
==================================================  ===================================================================

The bench then runs the model over a settling frame, a zero frame, 0.75 to 30 mV in 2 dB steps and 20 mV, and a
short chain on the same netlists (settling frame, zero frame, 20 mV echo, D = 4, W = 2). agreement_db compares
the two at 20 mV above their zero frames, and squarelaw_db and wide_error_db fit slope 2 to the model's curve from
1.5 and from 0.75 mV. A run costs about 3 CPU-minutes at every corner: in ``make model-square-law`` at 95cd844, two
runs at a time, tt took 2.97 minutes, ss_cold 3.10, ss_hot 3.02, ff_cold 3.11 and ff_hot 2.85. CI runs it at the
five corners and the planted fault runs it again at each, about 30 CPU-minutes in all.

At 95cd844 the model meets both rows at every corner (doc/model_square_law.rst): agreement_db is 0.05 to 0.11 dB
(largest at ss_hot) and squarelaw_db 0.01 dB at tt and 1.27 dB at ss_cold, where Gm*T/C falls at the top of the
range. The stretch row over 32 dB reads 1.32 dB at ss_cold.

The core's frames come in this order: settling, zero, the outside echo at 30 mV, then 6, 20 and 30 mV in the
window. A frame remembers about 1 mV of a 30 mV echo, so the outside echo, which sets the leak, follows the zero
frame, and the 6 mV echo, which follows the outside one, serves the squarer alone.

Squarer read 0.4 dB low in the core's fixture
   The first fixture split the echo between the core's ports in antiphase, in the ratio of the LNA's output
   magnitudes. The two sides' loads (194 ohm with 4.5 nH, 102 ohm with 1.2 nH) turn the phase about 20 degrees
   apart at the ports, where the LNA puts its outputs 170 degrees apart, and for the same differential amplitude the
   squarer's output area at 20 mV was 0.0370 V.ns against 0.0387 V.ns in the chain (tt, extracted core, traced by
   saving the chain's rx_p, rx_n, sqp and sqn). agreement_db read 0.49 dB at tt, 0.36 dB at ss_cold and 0.64 dB at
   ff_cold. The bench now drives each side through its own source and solves for the two sources (from each
   side's AC response at 3.7 GHz) so that the ports carry the LNA's own phasors. agreement_db is 0.05 dB at tt and
   0.08 dB at ss_cold.

The LNA's gain from rf_in has no lower band edge
   The first band fit required a 3 dB edge on both sides of the peak. The gain from the rf_in pin is flat down to
   a few MHz (the common-gate path is DC coupled, and the input coil loads rf_in itself, not this ratio), so the fit
   failed. The lower edge is now optional (printed when found), and the model's envelope pole uses the upper edge.

The comparator's DC offset reads zero on the extracted core
   Capacitance-only extraction leaves the DC circuit equal to the schematic, so the preamplifiers' DC balance is
   within 0.1 uV of zero at tt, ss_cold and ff_cold, while the offset bench gives +0.78 mV at tt on the same netlist
   (the latch and its wiring, design review D14). The bench prints it as comparator_dc_offset_mv, and the detection
   estimate takes the offset bench's nominal offset instead.

Gm*T/C falls between 6 and 20 mV, and not above
   On the core at tt, Gm*T/C is 17.20 at 6 mV, 16.46 at 20 mV and 16.46 at 30 mV. A linear fall of Gm*T/C with
   vint, fitted to the 6 and 20 mV echoes, bent the model's square law to 0.76 dB at tt (the chain gives 0.31 dB
   from 3 to 30 mV). The fall is now fitted to the 20 and 30 mV echoes, which also hold the agreement point and
   the top of the range where the row's error is set, and the model reads echoes below about 10 mV up to 0.4 dB
   low at tt. At ss_cold, where Gm*T/C falls from 13.7 to 12.4 between 20 and 30 mV, the model's error is 1.27 dB
   from 1.5 to 30 mV, against the chain's own 1.27 dB from 3 to 30 mV in the CI run at 78ca752.

Planted fault of the model bench
   The model follows every small-signal slip of the LNA and the bias block that we tried, because each block is
   characterised at the corner on the netlist that is simulated: at ss_cold the LNA's sink at a quarter (the
   integrated output 14.7 dB lower), the cascode bias resistor R4 at a tenth and at ten times its length, and the
   squarer's sink at a quarter and at an eighth of its width and at ten times its length all kept agreement_db
   within 0.73 dB and squarelaw_db within 1.1 dB (``signoff sim signoff/radar_rx.toml model --corner ss_cold
   --samples 0`` in patched copies of the working tree at and just before 34e12cb). The squarer's own compression
   never went past about 1 dB, because a starved squarer also converts less and leaves the integrator less to
   compress. The fault planted (tests/faults/integrator_sink_short.patch) draws the integrator's sink MO3 1 um long
   instead of 2 um, which raises ib_int from 10.1 to 14.9 uA at tt (an operating point of the bias schematic with a
   diode load like the integrator's mirror). The integrated output at 20 mV grows 1.4 dB at tt and 1.5 dB at
   ff_cold, and the transconductor runs into its compression at the top of the range: squarelaw_db reads 2.49 dB at
   ff_cold and 2.03 dB at ff_hot against 1.5 dB, and 0.75 dB at tt and 0.04 dB at ss_hot (``signoff sim
   signoff/radar_rx.toml model --corner tt,ss_hot,ff_cold,ff_hot --samples 0 -j 2`` in a patched copy of 59f8049).
   At ss_cold the same fault also moves agreement_db to 1.27 dB: there Gm*T/C reads 16.3, 12.8 and 15.0 at 6, 20
   and 30 mV, which no monotonic compression follows, and the model, fitted to the 20 and 30 mV echoes, reads 113.6
   mV at 20 mV against the chain's 98.2 mV. The fault entry names model_square_law, which fails at two corners with
   more margin.

Detection estimate on the model
   doc/detection_probability.rst combines the model's curves (``make model-square-law`` at 95cd844) with the
   complete noise estimate and the nominal offset at each corner, and the offset and drift spreads at tt, from the
   three ``signoff sim`` runs that ``make detection-inputs`` makes, run by hand on the same netlists between
   5ada3fd and 5cb14fb (only scripts and documents changed in between). With a 10 mV echo a frame is detected with probability 0.88 at ss_hot, where the model
   gives 20.2 mV against a trip level of 15.8 mV and 3.76 mV of spread, and above 0.9999 at the other corners. A
   silent frame fires with probability 1.1e-3 per frame at ff_hot, where the noise estimate is largest (4.92 mV).
   The trip level leaves out the chain's own extra overdrive (design review finding D7).
