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
   the corners. The bench now holds the integrator in reset beside the bias cell and places the threshold and the
   ramp on its vrst, so each corner and mismatch sample is measured at its own reset level (printed as vcm_mv).

Kickback at the fast corners
   With 8 um latch inputs on the second stage's 20 kohm loads, each strobe lifted pre_n by 345 mV, and through the
   wide second-stage pair first_n by 125 mV. The cascodes pass about 1% of that, and the kickback at vinn reached
   1.02 mV at ff_wcs_cold (0.95 mV at ff_cold). Latch inputs of 4 um halve the coupling and bring it to 0.70 mV
   there, at the price of 25 ps more decision time at ss_cold.

The table gives the comparator as it now stands, from the schematic with the bias cell's ib_cmp. Margins are
Vds - Vdsat in mV from the headroom bench (``signoff sim benches/crossed/crossed.toml headroom --schematic``), and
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

The first run was made on the schematic at commit 5def532, before the changes to the bias, LNA, squarer and
integrator that are being made beside it, and will be repeated once those are merged. Rows are the locked ones,
and for the comparator the project's budgets (kickback under 1 mV, decision at 1 mV overdrive within 3 ns).

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Figures
     - Rows
   * - LNA
     - frontend
     - ss_bcs_cold
     - S11 -14.9 dB, gain 12.70 to 12.84 dB, NF 3.45 dB
     - met
   * -
     -
     - ff_wcs_cold
     - S11 -15.2 dB, gain 14.27 to 14.90 dB, NF 3.05 dB
     - met
   * -
     -
     - ff_hot_1v08
     - S11 -15.2 dB, gain 13.87 to 14.01 dB, NF 3.93 dB
     - met
   * -
     -
     - ss_cold_1v32
     - S11 -15.1 dB, gain 13.57 to 14.08 dB, NF 3.20 dB
     - met
   * - bias
     - startup
     - all four
     - settling 0.12 to 0.15 us (0.155 us at ff_hot_1v08)
     - met
   * -
     - bias
     - all four
     - loop gain 0.47 to 0.51 (0.51 at ss_bcs_cold)
     - met
   * - integrator
     - loops
     - all four
     - phase margin 76.4 to 83.0 deg (76.4 deg at ff_hot_1v08)
     - met
   * - comparator
     - offset
     - ss_bcs_cold
     - vrst 292 mV, kickback 0.33 mV, decision 804 ps
     - met
   * -
     -
     - ff_wcs_cold
     - vrst 401 mV, kickback 0.70 mV, decision 271 ps
     - met
   * -
     -
     - ff_hot_1v08
     - vrst 436 mV, kickback 0.42 mV, decision 410 ps
     - met
   * -
     -
     - ss_cold_1v32
     - vrst 355 mV, kickback 0.53 mV, decision 418 ps
     - met
   * - squarer and integrator
     - overload
     - ss_bcs_cold
     - the 10 mV echo after the 100 mV one is missed, margin -1.2 mV, silent frame -1.1 mV
     - overload_recovery missed
   * -
     -
     - ff_wcs_cold
     - no error, margin 26.3 mV, silent frame -1.4 mV
     - met
   * -
     -
     - ff_hot_1v08
     - no error, margin 7.8 mV, silent frame -1.7 mV
     - met
   * -
     -
     - ss_cold_1v32
     - no error, margin 8.5 mV, silent frame -1.4 mV
     - met

The offset rows need mismatch samples and are left out of this run, which takes the nominal offset (0.04 mV at
every crossing). The miss at ss_bcs_cold is the recovery from overload that is still open at the locked corners.
At the same commit the overload bench also misses at ss_cold, by 6.9 mV.
