# radar_rx

radar_rx is one range-gated energy-detection receiver channel for IHP SG13G2 at 1.2 V. It is the receiver of a
contactless respiration sensor that watches chest motion within half a metre. A 3.7 GHz echo pulse is amplified by a
noise-cancelling balun LNA, squared by a MOS Gilbert cell that sees the same differential signal on both ports,
integrated on a MIM capacitor while a range gate is open, and compared with a threshold one fixed offset above the
integrator's reset level. A SystemVerilog sequencer clocked at 500 MHz sets the gate. Square-law dynamic range leads
the datasheet, because breathing echoes swing widely with distance and posture.

```
               coils (lumped, Q 10)
 rf_in ─50 Ω─► lna ──rx_p/rx_n──► squarer ──sqp/sqn──► integrator ──vint──► comparator ──dout──► sequencer
               ▲                   ▲         (AC coupled,  ▲ az, rst, gate   ▲ strobe  ▲ vth        │ tx, az, rst,
               │                   │          auto-zeroed) │  vrst ──────────┼─────────┘ (bench)    │ gate, strobe
               └── bias (two beta multipliers with start-up): ib_lna, ib_sq, ib_int, ib_cmp
 clk (500 MHz) ─► kit clock buffer ─► sequencer (SystemVerilog, d_cosim in ngspice) ─► kit buffers ─► switches
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 78ca752 (the design as committed
here; later commits change documents only), which ran `signoff run` on signoff/radar_rx.toml and
signoff/rx_core.toml. The LNA and the bias block are simulated from their schematics and the core (squarer,
integrator and comparator) from its extracted layout: Magic's capacitance-only extraction with each device's fingers
merged (make extract): 88 transistors, 16 MIM capacitors, 27 resistor pieces and 743 wiring capacitors. The sequencer runs
through d_cosim at the five corners (tt 1.2 V 27 C, ss_cold 1.08 V -10 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V -10 C,
ff_hot 1.32 V 85 C), with 16 mismatch samples of detect and 30 of the comparator at tt. The worst value over the
corners is given, with where it fell.

| Figure | Specification or budget | Result | Where |
|---|---|---|---|
| Detection errors, 8 echo frames of 10 mV then 8 silent frames | 0 | 0 at every corner and in 16 mismatch samples | all |
| Least margin of vint over the threshold with a 10 mV echo | at least 7.5 mV (3 sigma of the budgeted noise) | missed, 6.07 mV (23.6 mV at tt) | ss_hot |
| Square-law error, 3 to 30 mV, slope-2 fit | at most 1.5 dB | 1.27 dB (0.31 dB at tt) | ss_cold |
| Integrated output at 10 mV, vint - vrst | within 3 dB of tt | missed, 21.1 to 56.6 mV (38.6 mV at tt) | ss_hot |
| Integrated output at 30 mV, vint - vrst | within 3 dB of tt | missed, 167 to 487 mV (329 mV at tt) | ss_hot |
| Gating leak, echo 3 ns outside the window, after a zero frame | below 10% | 5.8% (4.0% at tt) | ss_hot |
| Zero frame after a 30 mV echo, vint - vrst | within 3 mV | -1.43 mV (-0.93 mV at tt) | ff_cold |
| 10 mV echo after a 100 mV one, and the silent frame after it | 0 errors | 0 errors | all |
| Detection with 20 mV peak to peak of 100 MHz ripple on vdd, 5 echo and 5 silent frames | 0 errors | missed, 2 of 5 echoes; 0 at the other corners | ss_hot |
| S11, 3.1 to 4.8 GHz | at most -9 dB | -14.0 dB | ss_cold |
| Gain, LNA input to squarer input | 12 to 17 dB | 12.9 to 16.0 dB | ss_hot, ff_cold |
| Supply power, gate open | at most 20 mW at tt | 9.15 mW | tt |
| Bias settling, ramps and zero-current start | at most 5 us | 0.68 us | ss_cold |
| Bias loop gain, largest over frequency, both multipliers | at most 0.8 | 0.35 | ss_cold |
| Auto-zero loop phase margin | at least 60 deg | 70.3 deg | ff_hot |
| Integrated-output noise, window and frozen at the end of auto-zero, estimate from .noise | at most 2.5 mV (threshold budget) | missed, 3.02 to 4.92 mV | ff_hot |
| Least detect margin over the largest noise | at least 3 | missed, 1.23 | ss_hot, ff_hot |
| Comparator offset, untrimmed, 30 mismatch samples at tt | at most 1.5 mV sigma (budget) | 1.15 mV sigma | tt |
| Comparator kickback, and decision at 1 mV overdrive | at most 1 mV, 3 ns | 0.92 mV (ff_cold), 1.89 ns (ss_cold) | |
| Silent-frame pedestal, vint - vrst | within 3 mV (budget) | +0.52 mV | ss_hot |
| Pedestal spread over 16 mismatch samples | at most 1.5 mV sigma (budget) | 0.34 mV | tt |
| Core alone, square-law error at tt's LNA levels (signoff/rx_core.toml) | at most 1.5 dB | missed, 1.571 dB (0.29 dB at tt) | ss_cold |
| rx_core DRC (the kit's KLayout deck), LVS, and the layout fault | 0, matched, caught | 0, 118 devices and 21 ports matched, caught | |
| Sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | RTL |
| Sequencer worst setup and hold slack, 5% derate | at least 0 ns | 0.16 ns (slow setup), 0.13 ns (fast hold) | routed netlist |
| Model against transistors, and square law on the model | at most 1 dB, 1.5 dB | not built yet | |

signoff reports rx_core's area as 62,453 um2 and its extracted wiring capacitance as 1,967 fF. The layout is
doc/rx_core_layout.png (drawn by layout/rx_core.tcl at 78ca752, made by `make picture`), squarer left, integrator
middle, comparator right.

The extraction cost conversion, most at the slow corners, and the detect margin at ss_hot and the core's own square
law at ss_cold went under their rows; doc/design_notes.rst ("Drawn core") gives the cause, the three layout passes
and the trials, and signoff/pending the figures. The same figures on the schematic and on the extracted core, at tt
(schematic: `signoff sim signoff/radar_rx.toml detect squarelaw gating --corner tt --samples 0 --schematic` at
78ca752; comparator offset: the 30-sample run of the offset bench on the schematic at 9d4f89a, with the fine ramp at 0.05
mV a strobe and R2 at its earlier 2.4 um, which the offset bench does not see; extracted: the CI run above):

| Figure at tt | Schematic | Extracted core |
|---|---|---|
| Silent-frame pedestal, vint - vrst (detect) | -0.04 mV | +0.29 mV |
| Square-law error, 3 to 30 mV (squarelaw) | 0.55 dB | 0.31 dB |
| vint - vrst at 10 mV (detect) | 53.1 mV | 38.6 mV |
| vint - vrst at 30 mV (squarelaw) | 446 mV | 329 mV |
| Gating leak (gating) | 2.8% | 4.0% |
| Comparator offset, sigma of 30 samples (offset) | 1.31 mV | 1.15 mV |

CI took 38 min 35 s on 8 cores, over its 30-minute aim. Its slowest bench was detect, up to 6 min a run over 21
runs; the offset bench now simulates the whole core, about 1.5 min a run over 35 runs. The run before it, at
0943141 with the offset bench's finer ramp and the two configurations one after the other, took 38 min 43 s.

## Use

Two commands build and check everything:

```
make          # netlists, sequencer for d_cosim, the core's layout and its extraction, then the detect bench at tt
make check    # the project's own tests, then signoff run on each configuration in signoff/, then signoff/pending
```

`make layout` draws the squarer, the integrator and the comparator in Magic and places them as rx_core
(build/layout/rx_core.gds); `make layout LAYOUT_CELLS=squarer` draws one leaf alone. `make extract` takes Magic's
extraction of rx_core (capacitance only) and merges each device's fingers into build/extracted/rx_core_merged.spice,
the netlist that every bench simulates. signoff/rx_core.toml checks the drawn core on its own: DRC in the kit's
KLayout deck, LVS, and its square law from the bench `core`.

`make check` is the test command, and it is what CI (`.ci/run`) runs. While designing, one bench runs at one corner
with `signoff sim signoff/radar_rx.toml BENCH --corner tt` (add `--samples 0` to skip mismatch samples).

Five runs stay outside CI, and their results are recorded in doc/design_notes.rst:

| Target | What it runs |
|---|---|
| `make ripple-sweep` | detection with 20 mV peak to peak of supply ripple from 1 to 200 MHz at ss_cold |
| `make skew-sweep` | the detect pattern at ss_cold with each switch phase in turn 20 ps late |
| `make headroom` | Vds - Vdsat of every stacked device of every block at the five corners |
| `make crossed` | each block's shortest bench at the four crossed corners of benches/crossed/crossed.toml |
| `make supply-probe` | where supply ripple enters the integrator, small-signal, at the five corners |

`make skew-sweep`, `make headroom` and `make supply-probe` use benches/outside_ci.toml, which CI does not read.

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim, Verilator,
Icarus Verilog, xschem, Magic, KLayout, Netgen, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, tclsh with
tcllib, make and g++, and the IHP SG13G2 kit under `PDK_ROOT`. `make picture`, which redraws doc/rx_core_layout.png,
also needs xvfb-run. `signoff run`
ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in `signoff/pending`, which CI prints.

## Frame

A frame is 24 clock cycles (48 ns). Auto-zero and integrator reset are released at cycle 0, tx fires at cycle 3,
and the gate opens D cycles after tx for W cycles. The comparator is strobed three cycles after the gate closes and
its decision is captured two cycles later, where auto-zero and reset are asserted again. D (0 to 10) and W (1 or 2)
are latched in the last cycle of the previous frame, so a code written during a frame takes effect in the next one.
Larger codes are clamped and flagged on `clamped`. The first frame starts one cycle after `en` rises, and while
`rst_n` or `en` is low, auto-zero and reset are asserted and gate, strobe and `hit_valid` are low.

| Bench setting | Gate after tx | Echo after tx | Used by |
|---|---|---|---|
| D = 1, W = 2 | 2 to 6 ns | 3.3 ns (a chest at 0.5 m) | detect |
| D = 4, W = 2 | 8 to 12 ns | 10 ns in gate, 5 ns and 15 ns outside | squarelaw, gating, power |

## Cells and files

| Cell | Kind | Ports |
|---|---|---|
| lna | xschem | rf_in outp outn ib_lna vdd vss |
| squarer | xschem | ap an bp bn outp outn ib_sq vdd vss |
| integrator | xschem | inp inn az az_b rst rst_b gate gate_b vint vrst ib_int vdd vss |
| comparator | xschem | vinp vinn clk dout dout_b ib_cmp vdd vss |
| bias | xschem | ib_lna ib_sq ib_int ib_cmp vdd vss |
| rx_core | SPICE, drawn in Magic (layout/rx_core.tcl) | ap an bp bn az az_b rst rst_b gate gate_b strobe vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd vss |
| rx_channel | SPICE, the top level | rf_in vth vrst clk clk_buf az rst gate strobe dout vdd vss |
| rx_sequencer | SystemVerilog | clk rst_n en delay[3:0] width[2:0] cmp tx az int_rst gate strobe hit hit_valid clamped |

`circuits/` holds the schematics and the SPICE levels, `layout/` the core's layout script and its picture script,
`rtl/` the sequencer and its d_cosim wrapper, `benches/` the
ngspice decks and the sequencer's benches, `flow/` the sequencer's configuration for the stock OpenROAD flow,
`scripts/` the measurements (Tcl), `tests/` their tests and the planted faults, `signoff/` the configuration, the
locked limits and the pending list, and `doc/` the design review and the design notes.
