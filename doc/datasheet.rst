radar_rx datasheet
==================

radar_rx is one range-gated energy-detection receiver channel for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -10 to
85 C). It is the receiver of a contactless respiration sensor that watches a chest within half a metre. A 3.7 GHz
echo pulse with a 1.5 ns envelope is amplified, squared, integrated while a range gate is open, and compared with
a threshold. The integrated output follows the square of the echo's amplitude, so the channel reads echo energy
over a wide range of distances and postures, and square-law dynamic range is its leading figure.

.. code-block:: text

                  coils (lumped, Q 10)
    rf_in ─50 Ω─► lna ──rx_p/rx_n──► squarer ──sqp/sqn──► integrator ──vint──► comparator ──dout──► sequencer
                  ▲                   ▲         (AC coupled,  ▲ az, rst, gate   ▲ strobe  ▲ vth        │ tx, az, rst,
                  │                   │          auto-zeroed) │  vrst ──────────┼─────────┘            │ gate, strobe
                  └── bias (two beta multipliers with start-up): ib_lna, ib_sq, ib_int, ib_cmp
    clk (500 MHz) ─► clock buffer ─► sequencer ─► switch drivers ─► switches

The LNA is a common-gate, common-source noise-cancelling balun with cascodes and shunt-peaking coils; the common
gate sets the 50 ohm match and the two paths give a differential output. The squarer is a MOS Gilbert cell with
the same differential signal on both of its ports, so its output current carries the square of the echo. That
current is AC coupled into a transconductor whose output is steered onto a MIM integrating capacitor while the
gate is open and into a dump node of its own while it is closed. The transconductor is auto-zeroed in every frame,
so neither its offset nor the squarer's reaches vint. A PMOS-input StrongARM latch behind two preamplifier stages
compares vint with the threshold vth when the sequencer strobes it. The squarer, integrator and comparator are
drawn as one block, rx_core.

Operation
---------

A frame is 24 cycles of the 500 MHz clock (48 ns). Auto-zero and the integrator's reset are released at cycle 0,
and tx, the trigger of the system's transmitter, fires at cycle 3. The gate opens D cycles after tx and stays
open for W cycles, so an echo from a chest at distance d arrives 2d/c after tx and is integrated when it falls
in the window (0.5 m is 3.3 ns, inside the window of D = 1, W = 2). Three cycles after the gate closes the
comparator is strobed, and two cycles later the sequencer captures its decision on hit, raises hit_valid for one
cycle, and asserts auto-zero and reset again.

An echo falls in the window when its half-amplitude span, its centre plus or minus 0.75 ns, lies between 2D and
2(D + W) ns after tx. Every 10 mV echo that we placed in the window fires at every corner: echoes centred 2.75,
4.0, 5.0 and 5.25 ns after tx with D = 1, W = 2 (the first and the last just inside), and one at the centre of
W = 1. Where an echo lies changes its output little. The least of those outputs is 0.94 of the largest at the
worst corners (ff_cold and ff_hot, the echo at 5.25 ns), where an ideal window on the gate's edges would give
0.95. The transconductor delivers an echo's charge some 0.5 ns after the echo (0.7 ns at ss_hot), so the steering
switches hold the window open one delay cell, about 0.4 ns (0.6 ns at ss_hot), after the gate falls. They open
with the gate.

The gate codes are written on delay[3:0] (D, 0 to 10) and width[2:0] (w, with W = w + 1, 1 or 2). They are
latched in the last cycle of a frame, so a code written during a frame takes effect in the next one. A code
that does not fit is clamped (D to 10, W to 2) and flagged on clamped. The first frame starts one cycle after en
rises. While rst_n or en is low, auto-zero and reset are asserted and gate, strobe and hit_valid are low.

The threshold is one fixed offset above the integrator's reset level: the system supplies vth as vrst plus 15
mV, through 1 kohm, at every corner. vrst is the integrator's own replica-derived level (0.29 to 0.53 V over the
corners), so the threshold follows the reset level and no absolute reference is needed. A frame fires when the
echo's integrated output exceeds 15 mV plus the comparator's offset. A 10 mV echo gives 38.7 mV at tt, and 21.2 mV
at ss_hot, the weakest corner.

Sequencer timing, in cycles of clk from the start of a frame:

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Event
     - Cycle
     - Note
   * - az and int_rst released
     - 0
     - both low until capture
   * - tx
     - 3
     - one cycle high
   * - gate opens
     - 3 + D
     - D = 0 to 10
   * - gate closes
     - 3 + D + W
     - W = 1 or 2; the window at the switches closes one delay cell later
   * - strobe
     - 6 + D + W
     - three cycles after the gate closes
   * - hit captured, hit_valid, az and int_rst asserted
     - 8 + D + W
     - at most cycle 20 of 24
   * - codes latched for the next frame
     - 23
     - the last cycle of the frame

Pins
----

rx_channel, the analog top level:

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function and level
   * - rf_in
     - in
     - echo from a 50 ohm antenna, 3.1 to 4.8 GHz; amplitudes in this sheet are peaks at this pin
   * - vth
     - in
     - threshold, vrst + 15 mV through 1 kohm
   * - vrst
     - out
     - the integrator's reset level, 0.29 to 0.53 V over the corners, decoupled inside the core
   * - clk
     - in
     - 500 MHz clock, 0 to vdd
   * - clk_buf
     - out
     - buffered clock for the sequencer
   * - az, rst, gate, strobe
     - in
     - from the sequencer's az, int_rst, gate and strobe, 0 to vdd
   * - dout
     - out
     - the comparator's latched decision, to the sequencer's cmp
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

rx_sequencer, the logic (SystemVerilog, through sg13g2_stdcell and the stock OpenROAD flow):

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - in
     - clock (clk_buf) and active-low reset
   * - en
     - in
     - frames run while high
   * - delay[3:0], width[2:0]
     - in
     - gate codes D and w, latched in the last cycle of a frame
   * - cmp
     - in
     - the comparator's decision (dout)
   * - tx
     - out
     - transmit trigger
   * - az, int_rst, gate, strobe
     - out
     - to rx_channel
   * - hit, hit_valid
     - out
     - the frame's decision, and a one-cycle pulse when it is captured
   * - clamped
     - out
     - the latched codes did not fit and were clamped

Performance
-----------

Every figure below comes from one run of ``make check`` (``signoff run`` on signoff/radar_rx.toml and
signoff/rx_core.toml) on a clean clone; the table's first line names its commit. The five corners are tt (1.2 V,
27 C), ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -10 C) and ff_hot (1.32 V, 85 C), with
the passives at their slow extreme on the slow corners and their fast one on the fast corners. The LNA and the
bias block are simulated from their schematics, the core from its extracted layout (Magic, capacitance only,
with each device's fingers merged), and the sequencer through d_cosim in every chain bench. Least and largest are
over the corners; a mismatch row gives its statistic as typical. A row that is not met says so in the status
column, and signoff/pending gives its best figure and the reason.

In short, on that run: the square law holds within 0.66 dB from 3 to 30 mV at every corner (worst at ss_cold),
and the model's within 0.60 dB from 1.5 to 30 mV and 0.62 dB over 32 dB, agreeing with the transistors within 0.15
dB at 20 mV. Every 10 mV echo fires and no silent frame does, at every corner and in 16 mismatch samples, and so
does a 10 mV echo at each place we ran in the window (centred 2.75, 4.0, 5.0 and 5.25 ns after tx with D = 1,
W = 2, and at the centre of W = 1). The gating leak is 4.6% at most, S11 -14.0 dB at worst, the gain 12.9 to 16.0 dB, and the power 9.16 mW at
tt. The core alone holds its square law within 0.87 dB. Five rows are not met, all at the slow corners or in the
noise: the detect margin (6.22 mV at ss_hot against 7.5 mV), the conversion spread at 10 and 30 mV (ss_hot low),
the noise budget (5.25 mV at ff_hot against 2.5 mV) and detection with supply ripple at ss_hot. signoff/pending
gives the cause of each.

.. include:: datasheet_rows.rst

Integrator noise is an estimate, not a simulation of noise in the time domain: ngspice's devices are silent in
transient, so the noise bench adds two parts from .noise, the noise that the window integrates (over 4.4 ns, as
long as the switches hold a W = 2 window open at tt) and the noise that auto-zero freezes on the coupling capacitors when it ends. Comparator offset is quoted untrimmed, as the
sigma of 30 mismatch samples at tt (1.09 mV). The detection and false-alarm probabilities that these imply, on
the model's curves, are in doc/detection_probability.rst: a 10 mV echo is detected in 0.91 of frames at ss_hot
and almost always elsewhere, and a silent frame fires with a probability of 6e-6 (ss_cold) to 2.4e-3 (ff_hot).

Curves
------

Each curve names the run it was drawn from in the PNG's comment, written by scripts/datasheet_plots.tcl
(``make datasheet``). The transistor curves are from the extracted core in the same run of ``make check`` as
the table; the model's curves are from the model bench of that run.

.. figure:: figures/square_law.png

   Square law at every corner: vint above the zero frame against echo amplitude, on transistors from 3 to 30 mV
   (squarelaw bench) and on the model from 0.75 to 30 mV (model bench).

.. figure:: figures/frontend.png

   S11 and voltage gain of the LNA loaded by the core, from 2 to 6 GHz (frontend bench; LNA schematic). The red
   lines are the specification's bounds over 3.1 to 4.8 GHz.

.. figure:: figures/margin.png

   Margin of vint over the threshold before the strobe against echo amplitude (squarelaw bench), with the 7.5 mV
   that three sigma of the budgeted noise needs.

.. figure:: figures/noise.png

   Integrated-output noise at each corner, by contributor: the window and the sample frozen at the end of
   auto-zero (noise bench, an estimate from .noise). The red line is the 2.5 mV budget.

.. figure:: figures/power.png

   Supply power by block with the gate open at tt (``make datasheet-runs``, the power bench's chain with each
   block on a supply of its own).

.. figure:: figures/layout.png

   rx_core as drawn by layout/rx_core.tcl, with the squarer on the left, the integrator in the middle and the
   comparator on the right.
