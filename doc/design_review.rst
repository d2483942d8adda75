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

Chain review: integrator and switch drivers
-------------------------------------------

The review of the first chain ran its failing cases on the schematics (D = 4, W = 2 unless said). The rows below are
the integrator's and the switch drivers' share; the figures after each fix are in doc/design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The zero frame after a 30 mV echo read -11.0 mV at tt, and -14.4 and -16.8 mV after the early and late echoes
       at ss_hot: the reset of the large vint moved vrst and, through vaz, the auto-zero level, and the 3 pF dump node
       inside the auto-zero loop was still settling when auto-zero ended.
     - blocks detection after strong echoes
     - The dump node is cut from the output and reset to vrst with vint; the output holds a 1 pF capacitor of its
       own while it auto-zeroes; reset is released after the auto-zero switches open; the vrst follower runs at
       480 uA with 4 pF on its gate.
     - gating at every corner (row frame_memory, memory_mv; row gating, leak_pct)
   * - K2
     - After a 100 mV echo the next 10 mV echo gave 17.6 mV at tt and missed at ss_cold and ss_hot.
     - blocks detection after an overload
     - As K1: no node keeps the overload's charge into the next frame.
     - overload at every corner (row overload_recovery)
   * - K3
     - 20 mV peak to peak of 10 MHz ripple cost two of eight echoes at ss_cold and lifted silent frames to 8.6 to
       11.8 mV: vrst and vaz lagged vdd while the held vint followed it.
     - blocks detection with a noisy supply
     - The follower's gate capacitance and vaz's capacitor are split between vss and vdd, so that vrst, vaz and the
       threshold follow vdd by about the share that vint does. Met at 10 MHz at every corner; from 50 MHz up the
       window itself moves with vdd and one echo in eight is lost at ss_cold (open).
     - ripple at every corner (row ripple_detection), now at 100 MHz, the weakest of make ripple-sweep at ss_cold
   * - K4
     - Each switch's complement came one inverter ahead of its true phase, which alone carried the 10 fF wire: 80 ps
       of skew on the gate at ss_cold (about 0.08 mV of pedestal per ps) and 56 ps on auto-zero, whose half-size
       dummies then switched before the switches they cancel.
     - loses margin (pedestal)
     - Each switch's phases come from a cross-coupled NOR2 pair through equal buf_2 cells into equal loads, with the
       feedback from the far ends; a 0.7 um dummy on vint takes back the charge of the steering NMOS.
     - detect (row pedestal_budget); make skew-sweep at ss_cold (each phase 20 ps late)
