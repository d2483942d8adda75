Design review
=============

The plan was reviewed twice before circuit work, by reading and hand calculation, each time by reviewers who saw only
the requirements and the plan. Each finding below was worked through a concrete case. The table gives the failing
case, its severity, what changed, and the test or run that covers it. Runs are named by bench (``signoff sim
signoff/radar_rx.toml BENCH``) and row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A static transconductor offset of 0.7 mV (a 20 um\ :sup:`2` pair) lands on vint about 32 times over, so silent
       frames fire against the 15 mV threshold.
     - blocks detection in mismatch
     - The transconductor is auto-zeroed in every frame while reset is asserted.
     - detect with 16 mismatch samples (row detection_mismatch, silent_mv per sample); loops (row loop_stability)
   * - R2
     - The early 30 mV pulse was steered into vrst during reset and lifted it by 33 to 72 mV.
     - blocks gating
     - Out-of-window current goes to a dump node of its own; vrst feeds only the reset switch and the threshold.
     - gating at every corner (early_pct, late_pct, vrst_mv)
   * - R3
     - The gating pulses fell while reset was closed or after vint was read, so a gate stuck open still passed.
     - blocks gating (row cannot fail)
     - Benches use D = 4 and W = 2, and both gating pulses fall between reset release and the read of vint.
     - gating (early and late figures)
   * - R4
     - The conversion spread over corners put 10 mV under the threshold at ss_hot and clipped 30 mV at ff_cold.
     - blocks square law and detection
     - LNA gain as a resistor ratio, mobility cancelled with resistor temperature coefficients, spread held to
       +/-4 dB, 45 mV at 10 mV, 580 mV swing at 1.08 V.
     - detect and squarelaw at every corner (margin_mv, vint30_mv)
   * - R5
     - Supply ramps alone never reach the zero-current state, so start-up passed without its start-up device.
     - blocks start-up (row cannot fail)
     - The startup bench also starts at full supply from the zero-current state, held by .ic in the operating
       point and released by the transient.
     - startup at every corner
   * - R6
     - Amplitudes 3 dB apart from 3 mV skip 30 mV.
     - blocks square law (wrong range)
     - Eleven amplitudes 2 dB apart from 3.00 to 30.0 mV.
     - squarelaw (amp_first_mv, amp_last_mv) and the measurement tests
   * - R7
     - Codes overflowed the frame, D = 0 released reset before the frame, W = 0 had no gate, a write mid-frame cut the
       gate, and the reset test counted only unknowns.
     - product bug
     - W = w + 1, codes latched once a frame, clamped and flagged, defined reset states, and a reset test that
       checks values.
     - sequencer (rows sequencer_bench, sequencer_reset, sequencer_reset_values)
   * - R8
     - Noise after the squarer (about 3.4 mV at vint) was left out of the threshold budget.
     - loses margin
     - The floor at the weakest corner is the threshold plus 3 sigma of noise plus the pedestal (28 mV).
     - noise (row integrator_noise) and detect (margin_mv)
   * - R9
     - Capture 2 ns after the strobe left about 0.2 ns for the decision and the SR latch.
     - loses margin
     - Capture 4 ns after the strobe, bridge delays set to 100 ps.
     - detect (strobe_to_dout_ps, at ss_cold in the corner run)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An echo from a chest at 0.5 m returns 3.3 ns after tx, but the earliest gate opened 6 ns after tx, so no code
       could detect a near target while every bench placed its echo at 10 ns.
     - blocks the product's range
     - Auto-zero and reset are released three cycles before tx, D counts from tx and may be 0, and the frame grew
       from 20 to 24 cycles to keep the auto-zero time.
     - detect runs with D = 1 and an echo 3.3 ns after tx (rows detection_typical, detection, detection_mismatch)
   * - S2
     - The threshold budget left out comparator offset and auto-zero drift. With them, a chip at 2 sigma fires on
       about 5% of silent frames.
     - loses margin
     - The budget counts every term on both sides of the threshold: noise 2.5 mV, drift 1.5 mV and comparator offset
       1.5 mV (sigma), with a 3 mV pedestal, give 12.9 mV at 3 sigma, inside the 13 mV below the weakest pulse and
       the 15 mV above the reset level.
     - noise (row integrator_noise) and offset (row comparator_offset) against these bounds
   * - S3
     - W up to 8 integrates the residual offset four times as long as the budgets assume, so silent frames fire.
     - loses margin
     - W is 1 or 2 (w = 0 or 1); larger codes are clamped to 2 and flagged.
     - sequencer (every width code)

Changes after the plan
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A plain PMOS-input StrongARM on vint and vth kicked vth up by 170 mV through its 1 kohm at every strobe,
       which is tens of mV of systematic offset against a 15 mV threshold.
     - blocks detection
     - Two preamplifier stages ahead of the StrongARM latch, the first with cascodes gated at ground. Kickback is
       under 1 mV, the offset sigma 1.2 mV, and the decision at 1 mV overdrive 0.43 ns at tt.
     - offset (kick_mv, offset_mv, decision_ps) and detect (strobe_to_dout_ps)
   * - C2
     - d_cosim gives the DC operating point no outputs, so the chain's operating point saw auto-zero and reset
       released, failed, and left vrst to settle over the first frames.
     - blocks detection (first two echoes missed)
     - The sequencer's d_cosim wrapper sends az and int_rst inverted and ngspice inverts them back.
     - every chain bench (detect misses, no transient fallback note)
   * - C3
     - The pedestal in a silent frame reached 10.1 mV at ss_cold, and its mismatch spread was 2.8 mV sigma, against
       3 mV and 1.5 mV in the threshold budget. Both followed the auto-zeroed output level, which came from a
       follower of its own.
     - loses margin
     - The auto-zero level is taken from vrst through a resistor, and the mirrors are longer. vrst rises to 0.29 to
       0.53 V over the corners (the plan had 0.25 to 0.35 V), which the swing at the strongest corner still holds.
     - detect (rows pedestal_budget and drift_budget, silent_mv per sample)

Review of the first chain
-------------------------

The first chain met every row on schematic, and was then reviewed by running it where it is weak: frames after
strong echoes, an overload, a supply with ripple, skewed switch phases, the complete noise and the crossed corners.
Each case was run on the schematics with ``signoff sim`` (chain benches at D = 4, W = 2 unless said). The figures
after each fix are in doc/design_notes.rst, and the rows are judged by every ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The noise estimate left out what the gates hold when auto-zero ends: about 160 uV across the coupling
       capacitors, times a gate-to-vint gain near 17 over the window, adds 2.8 mV to the 3.8 mV in the window
       at tt, 4.8 mV in all against 2.5 mV in the threshold budget.
     - loses margin
     - The noise bench estimates both parts from .noise and a simulated gain, and prints each. The LNA gain rose and
       the integrating capacitor grew, which lowered the estimate to 3.1 to 5.1 mV over the corners. Still open.
     - noise at every corner (rows integrator_noise, noise_budget, pending); three attempts in the design notes
   * - F2
     - The zero frame after a 30 mV echo read -11.0 mV at tt and down to -16.8 mV at ss_hot: the reset of a large
       vint moved vrst and the auto-zero level, and the dump node was still settling inside the auto-zero loop.
       The gating bench's early echo followed the in-gate one, so this memory hid most of the leak.
     - blocks detection after strong echoes
     - The dump node is cut from the output and reset to vrst with vint, the output holds a capacitor of its own
       while it auto-zeroes, reset is released after the auto-zero switches open, and the vrst follower is stiff.
       Each outside echo of the gating bench now follows a zero frame.
     - gating at every corner (rows frame_memory and gating)
   * - F3
     - After a 100 mV echo the next 10 mV echo gave 17.6 mV at tt and missed at ss_cold and ss_hot.
     - blocks detection after an overload
     - As F2: no node keeps an echo's charge into the next frame.
     - overload at every corner (row overload_recovery)
   * - F4
     - 20 mV peak to peak of 10 MHz ripple on vdd cost two of eight echoes at ss_cold and lifted silent frames to
       8.6 to 11.8 mV, because vrst and the auto-zero level lagged vdd while the held vint followed it.
     - blocks detection with a noisy supply
     - The follower's gate capacitance and the auto-zero level's capacitor are split between vss and vdd, so that
       vrst, the auto-zero level and the threshold follow vdd by the share that vint does. Met at 10 MHz. At
       100 MHz the auto-zero still freezes the ripple across the transconductor's gates (make supply-probe), and
       one echo in five is missed at ss_hot. Still open.
     - ripple at every corner at the weakest frequency of make ripple-sweep (row ripple_detection, pending);
       make supply-probe
   * - F5
     - The conversion spread over the corners was -5.6 / +3.3 dB around tt, and the 8.1 mV detect margin at
       ss_cold was about 1.7 sigma of the complete noise.
     - loses margin
     - The bias sums a current that follows kT/q over rppd and a nearly flat one, so every block's current tracks
       its loads, and the LNA gain rose. The least margin rose to 11 mV (ss_hot), but the spread is still about
       -5 / +3 dB, because no current referenced to a kit resistor can make up for mobility and the passives
       together at ss_hot. A replica loop is the next step.
     - detect and squarelaw at every corner (rows detect_margin, conversion_10mv, conversion_30mv; goal
       margin_over_noise)
   * - F6
     - Each switch's complement came one inverter ahead of its true phase, which alone carried the wire: 80 ps of
       skew on the gate at ss_cold, about 0.08 mV of pedestal per ps, and the auto-zero dummies switched before the
       switches they cancel.
     - loses margin (pedestal)
     - Each switch's phases come from a cross-coupled NOR2 pair through equal buffers into equal loads, with the
       feedback from the far ends, so a phase rises only after the other has fallen at the switches.
     - detect (row pedestal_budget); make skew-sweep at ss_cold (each phase 20 ps late)
   * - F7
     - The bias followed process and temperature far more than the loads: the LNA drew 4.9 to 11.8 mA, its
       cascodes sat below saturation at ff_hot, and the comparator's own rhigh reference gave 21 to 64 uA of
       preamplifier tail, with its cascodes out of saturation at ff_hot.
     - loses margin (power, kickback)
     - One bias cell feeds every block, the comparator included, the LNA's cascode gates come from a replica, and
       the comparator's tails are sized for the bias current.
     - make headroom (Vds - Vdsat of every stacked device at the five corners, in the design notes); frontend,
       power and offset (rows comparator_kickback, comparator_decision)
   * - F8
     - The offset bench drove the comparator at 0.3 V, while it decides at vrst (0.29 to 0.53 V over the corners).
     - loses coverage
     - The offset bench takes its common mode from the integrator cell's own vrst at each corner.
     - offset (rows offset_budget, comparator_offset; vcm_mv printed)
   * - X1
     - The locked corners never cross process with the passives or with the supply.
     - loses coverage
     - Four crossings (slow MOS with fast passives, fast MOS with slow ones, fast and hot at 1.08 V, slow and cold
       at 1.32 V) are run outside CI, one short bench for each block.
     - make crossed (benches/crossed/crossed.toml), table in the design notes

Review of the drawn core
------------------------

The drawn core at fe2ca61 was reviewed on the landed project: a clean clone's CI, the benches on the extracted
core at tt and the slow corners, and a reading of the model's plan against the budgets. The findings that concern
the extraction, CI's time, the model and two measurements are covered here. D3, D4, D7, D8, D9, D11, D13, D14 and
D16 concern the rebuilt core and the I/Q pair, and are covered when those are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CI used 303 CPU-minutes, over two hours on a 2-core machine, where a landing is refused after 120 minutes.
     - blocks landing
     - The chain's maximum step went from 100 ps to 1 ns (the next clock edge still bounds it) and the pilot's
       window from 2.0 to 1.6 ns, overload and power lost a frame that no row needs, and the offset bench bisects
       the trip point in one stopped transient (26 s a run against 71 s, agreeing with the ramp within 0.055 mV
       on 29 of 30 samples). CI prints its CPU time, and README keeps the cost of each bench.
     - .ci/run (wall time and CPU-minutes of make check); make ci-cost; the design notes, CI time. Still open:
       the clean-clone run at da468e3 took 320.7 CPU-minutes (signoff/pending, ci_budget)
   * - D2
     - A model characterised on the core leaves' schematics would carry 2.6 to 2.8 dB more conversion than the
       extracted core and miss the 1 dB agreement row at every corner.
     - blocks model_agreement
     - The model bench lists lna, rx_core and bias, and characterises the extracted core through the real bias
       block, reading inner nets under their extracted names.
     - model at every corner (rows model_agreement, model_square_law)
   * - D5
     - A circuit fault written into a core leaf's sheet reaches LVS but no bench, since the benches simulate the
       extracted netlist.
     - loses coverage
     - The fourth planted fault patches the bias sheet, which CI simulates from its schematic: the integrator's
       sink drawn 1 um long instead of 2 um, about 15 uA instead of 10 uA, so that the model's square law bends
       past its row at the fast corners.
     - [[fault]] tests/faults/integrator_sink_short.patch (fails model_square_law)
   * - D6
     - Magic's per-finger netlist read 2.1 dB below the merged one on the core bench at tt, with the cause unknown.
     - blocks every extracted figure
     - The cause is the kit's gate fringe: its model card divides the outer fringe by ng and PSP multiplies it
       back, so each device carries one device's fringe whatever its finger count, and Magic's netlist, one device
       a finger, carried it on every finger (about 190 fF over the core). The merged netlist describes the layout
       as the kit models it and stays the one signed off. The check's per-finger netlist writes each finger as its
       share of its device (m = 1/ng), and agrees with the merged one to 0.000 dB at every amplitude.
     - make extract-check (tt and ss_cold), recorded in the design notes
   * - D10
     - The decision time came from dout, which holds the last decision, so a missed frame made it negative and a
       run with no hit lost its other figures; the pilot at 7.4 GHz read a 4.8 GHz echo about 1% low.
     - wrong figure
     - The decision time is taken in Tcl over the frames that fired, from each one's strobe at the switch to its
       own dout edge, and a run in which nothing fired says so and keeps its other figures. The echo, its window and
       the pilot are defined once; each deck sets its carrier and pilot, and a pilot below twice the carrier stops
       the run.
     - tests/chain_measure.test (a frame that missed, both orders, garbled input); every chain deck at setup
   * - D12
     - The core's square-law miss at ss_cold is a dip at 18.9 mV, where the comparator's input gate on vint turns
       off, and not compression at 30 mV as the pending list said.
     - wrong diagnosis
     - The pending reasons of core_square_law and detect_margin are written from the measured cause. The circuit
       fix (the comparator's load on vint) belongs to the rebuilt core.
     - core at ss_cold (deviation of each amplitude printed); signoff/pending
   * - D15
     - Magic wrote the whole Metal1 of vint, gl and gr as the source junction of the three devices whose drain and
       source are one net (about 8, 8 and 5.5 fF that do not exist).
     - wrong figure
     - The merge gives such a device the end diffusion of a single finger, w times 0.34 um, as its source
       junction.
     - tests/merge_fingers.test; every extracted figure rerun in CI

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - 10 mV echoes late in the gate, or centred in W = 1, missed at ss_hot: the transconductor lagged by 0.7 ns.
     - blocks detection
     - NMOS mirrors 16/0.4 um; the window closes one delay cell after the gate.
     - positions (detection_positions)
