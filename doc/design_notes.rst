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
   multiplied. 32 um by 0.8 um mirrors halve the output offset's spread and also lower their noise.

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

   ================================  ==========  ===================  ======================
   step at                           before (mV)  both splits 0.12     now, 0.2 (mV)
   ================================  ==========  ===================  ======================
   during auto-zero                  -4.57       -1.59                +0.15
   after auto-zero, before the gate  +1.13       +0.38                -0.06
   in the window                     +3.60       +2.92                +2.45
   after the window, before strobe   +1.20       +0.80                +0.60
   ================================  ==========  ===================  ======================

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
