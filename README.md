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

doc/datasheet.rst is the channel's datasheet: operation, pins, timing, every row with its least, typical and largest
figure and the netlist it comes from, and the main curves. Every figure below, and the datasheet's table and its
curves but two, come from one run of `.ci/run` on a clean clone of commit da468e3, which ran `signoff run` on
signoff/radar_rx.toml and signoff/rx_core.toml; the datasheet's power and noise by block come from `make
datasheet-runs` in that clone afterwards, and the records on the model (doc/model_square_law.rst,
doc/detection_probability.rst) from that run's folders. The commits after it change documents only; CI was not run
again on them. The LNA and the bias block are simulated from their schematics and the core (squarer, integrator
and comparator) from its extracted layout: Magic's capacitance-only extraction with each device's fingers merged
(make extract), 88 transistors, 16 MIM capacitors, 27 resistor pieces and 742 wiring capacitors. The sequencer
runs through d_cosim at the five corners (tt 1.2 V 27 C, ss_cold 1.08 V -10 C, ss_hot 1.08 V 85 C, ff_cold 1.32 V
-10 C, ff_hot 1.32 V 85 C), with 16 mismatch samples of detect and 30 of the offset bench at tt. The worst value
over the corners is given, with where it fell.

| Figure | Specification or budget | Result | Where |
|---|---|---|---|
| Detection errors, 8 echo frames of 10 mV then 8 silent frames | 0 | 0 at every corner and in 16 mismatch samples | all |
| Detection errors, 10 mV echoes centred 2.75, 4.0, 5.0 and 5.25 ns after tx in the 2 to 6 ns gate, and 3.0 ns in the 2 to 4 ns gate, each group followed by a silent frame | 0 | 0 at every corner; the least echo 0.94 of the largest (ff_cold, ff_hot) | all |
| Least margin of vint over the threshold with a 10 mV echo | at least 7.5 mV (3 sigma of the budgeted noise) | missed, 6.22 mV (23.7 mV at tt) | ss_hot |
| Square-law error, 3 to 30 mV, slope-2 fit | at most 1.5 dB | 0.66 dB (0.30 dB at tt) | ss_cold |
| Integrated output at 10 mV, vint - vrst | within 3 dB of tt | missed, 21.2 to 56.7 mV (38.7 mV at tt) | ss_hot |
| Integrated output at 30 mV, vint - vrst | within 3 dB of tt | missed, 179 to 491 mV (335 mV at tt) | ss_hot |
| Gating leak, echo 3 ns outside the window, after a zero frame | below 10% | 4.6% (3.8% at tt) | ff_hot |
| Zero frame after a 30 mV echo, vint - vrst | within 3 mV | -1.35 mV (-0.88 mV at tt) | ff_cold |
| 10 mV echo after a 100 mV one, and the silent frame after it | 0 errors | 0 errors | all |
| Detection with 20 mV peak to peak of 100 MHz ripple on vdd, 5 echo and 5 silent frames | 0 errors | missed, 2 of 5 echoes; 0 at the other corners | ss_hot |
| S11, 3.1 to 4.8 GHz | at most -9 dB | -14.0 dB | ss_cold |
| Gain, LNA input to squarer input | 12 to 17 dB | 12.9 to 16.0 dB | ss_hot, ff_cold |
| Noise figure at 4 GHz (stretch) | at most 4.5 dB | 3.94 dB | ss_hot |
| Supply power, gate open | at most 20 mW at tt | 9.16 mW | tt |
| Bias settling, ramps and zero-current start | at most 5 us | 0.68 us | ss_cold |
| Bias loop gain, largest over frequency, both multipliers | at most 0.8 | 0.35 | ss_cold |
| Auto-zero loop phase margin | at least 60 deg | 78.9 deg | ff_hot |
| Integrated-output noise, window (4.4 ns) and frozen at the end of auto-zero, estimate from .noise | at most 2.5 mV (threshold budget) | missed, 3.19 to 5.25 mV | ff_hot |
| Least detect margin over the largest noise | at least 3 | missed, 1.19 | ss_hot, ff_hot |
| Comparator offset, untrimmed, 30 mismatch samples at tt | at most 1.5 mV sigma (budget) | 1.09 mV sigma | tt |
| Comparator kickback, and decision at 1 mV overdrive | at most 1 mV, 3 ns | 0.94 mV (ff_cold), 1.88 ns (ss_cold) | |
| Silent-frame pedestal, vint - vrst | within 3 mV (budget) | +0.73 mV | ff_hot |
| Pedestal spread over 16 mismatch samples | at most 1.5 mV sigma (budget) | 0.73 mV | tt |
| Model against transistors at 20 mV | at most 1 dB | 0.15 dB | ss_hot |
| Square law on the model, 1.5 to 30 mV, and over 32 dB from 0.75 mV (stretch) | at most 1.5 dB | 0.60 dB, 0.62 dB | ss_cold |
| Core alone, square-law error at tt's LNA levels (signoff/rx_core.toml) | at most 1.5 dB | 0.87 dB (0.28 dB at tt) | ss_cold |
| rx_core DRC (the kit's KLayout deck), LVS, and the layout fault | 0, matched, caught | 0, matched, caught | |
| Planted faults: strobe late, start-up gate grounded, core outputs crossed, integrator sink too short | each caught | all four caught | |
| Sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | RTL |
| Sequencer worst setup and hold slack, 5% derate | at least 0 ns | 0.16 ns (slow setup), 0.13 ns (fast hold) | routed netlist |

signoff reports rx_core's area as 62,453 um2. The layout is doc/rx_core_layout.png (drawn by layout/rx_core.tcl,
made by `make picture`), squarer left, integrator middle, comparator right.

The netlist signed off describes the layout as the kit models it. Magic's own netlist, one device a finger, read
2.1 dB lower on the core bench, because the kit's model gives each device one share of outer gate fringe whatever
its finger count, and Magic's netlist gave it to every finger. Written as shares of their devices, the fingers agree
with the merged netlist to 0.000 dB at every amplitude at tt and ss_cold (make extract-check; design notes,
Extraction check). The three devices whose drain and source are one net now take their source junction from the
drawn diffusion, not from the net's Metal1.

## CI cost

`.ci/run` at da468e3 took 51 min 16 s of wall time for `make check` on 8 cores, and 320.7 CPU-minutes (the shell's
`times` over every process that make check ran), over the 240 CPU-minutes that a 2-core machine finishes within CI's
120 minutes. This stays open in signoff/pending (ci_budget). The table gives each bench's runs, its longest run and
the minutes of all its runs, from the start and end of each run in that CI run's folders (`make ci-cost`). Up to 16
runs shared the 8 cores, so these are wall minutes and add up to more than the CPU time; they rank the benches.

| Bench | Runs | Longest run (min) | Minutes, all runs |
|---|---|---|---|
| detect | 21 | 9.7 | 170.3 |
| squarelaw | 5 | 7.3 | 34.1 |
| fault integrator_sink_short (the model bench again at each corner, and its build) | 8 | 10.4 | 27.1 |
| core (signoff/rx_core.toml) | 3 | 7.4 | 21.7 |
| model | 5 | 4.0 | 19.3 |
| positions | 5 | 3.9 | 19.1 |
| ripple | 5 | 3.9 | 18.9 |
| offset | 35 | 0.6 | 16.4 |
| gating | 5 | 3.2 | 16.1 |
| overload | 5 | 1.8 | 8.2 |
| flow | 1 | 5.5 | 5.5 |
| fault startup_gate_grounded | 6 | 0.6 | 1.6 |
| startup | 5 | 0.3 | 1.5 |
| drc (rx_core) | 1 | 1.3 | 1.3 |
| noise | 5 | 0.2 | 1.1 |
| power | 1 | 0.7 | 0.7 |
| fault strobe_late | 2 | 0.3 | 0.5 |
| sequencer, frontend, loops, bias, cell netlists, fault core_outputs_crossed | | | 1.5 |
| total | | | 364.7 |

Run alone, one at a time, detect takes 3.9 minutes at tt and squarelaw 3.8 (design notes, CI time), so most of
the difference between these wall minutes and a run's own time is the sharing of the cores. A positions run took
2.1 to 2.3 minutes with four others beside it and nothing else running.

## Use

Two commands build and check everything:

```
make          # netlists, sequencer for d_cosim, the model, the core's layout and its extraction, then detect at tt
make check    # the project's own tests, then signoff run on each configuration in signoff/, then signoff/pending
```

`make layout` draws the squarer, the integrator and the comparator in Magic and places them as rx_core
(build/layout/rx_core.gds); `make layout LAYOUT_CELLS=squarer` draws one leaf alone. `make extract` takes Magic's
extraction of rx_core (capacitance only) and merges each device's fingers into build/extracted/rx_core_merged.spice,
the netlist that every bench simulates. It also writes build/extracted/rx_core_fingers.spice, one line a finger,
each written as its share of its device, for the extraction check. signoff/rx_core.toml checks the drawn core on
its own: DRC in the kit's KLayout deck, LVS, and its square law from the bench `core`. `make model` builds the
real-number model (model/) in Icarus and runs its testbench; the model bench builds its own copy at each corner.

`make check` is the test command, and it is what CI (`.ci/run`) runs. While designing, one bench runs at one corner
with `signoff sim signoff/radar_rx.toml BENCH --corner tt` (add `--samples 0` to skip mismatch samples).

These runs stay outside CI, and their results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make extract-check` | the core bench on the per-finger and the merged netlist at tt and ss_cold, side by side | design notes, Extraction check |
| `make model-square-law` | the model bench at the five corners; the model's square law from 0.75 to 30 mV | doc/model_square_law.rst |
| `make detection-inputs`, `make detection-probability` | noise, offset (30 samples) and detect (16 samples), then detection and false-alarm probability on the model | doc/detection_probability.rst |
| `make datasheet-runs`, `make datasheet` | power and noise by block, then the datasheet's row table and curves from the last `make check` | doc/datasheet.rst |
| `make ci-cost` | the cost of the last `make check` by bench | README, below |
| `make ripple-sweep` | detection with 20 mV peak to peak of supply ripple from 1 to 200 MHz at ss_cold | design notes |
| `make skew-sweep` | the detect pattern at ss_cold with each switch phase in turn 20 ps late | design notes |
| `make headroom` | Vds - Vdsat of every stacked device of every block at the five corners | design notes |
| `make crossed` | each block's shortest bench at the four crossed corners of benches/crossed/crossed.toml | design notes |
| `make supply-probe` | where supply ripple enters the integrator, small-signal, at the five corners | design notes |

`make skew-sweep`, `make headroom` and `make supply-probe` use benches/outside_ci.toml, `make extract-check`
benches/extract_check.toml and `make datasheet-runs` benches/datasheet/datasheet.toml, none of which CI reads.

The project needs these tools on PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim, Verilator,
Icarus Verilog, xschem, Magic, KLayout, Netgen, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, tclsh with
tcllib, make and g++, and the IHP SG13G2 kit under `PDK_ROOT`. `make picture`, which redraws doc/rx_core_layout.png,
also needs xvfb-run, and `make datasheet` gnuplot (Debian's gnuplot-nox) and the klayout Python module under
`PYTHON_EXE`. `signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in `signoff/pending`, which CI prints.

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
| rx_channel_model | real-number SystemVerilog (model/) | the channel's model, with the sequencer inside it |

`circuits/` holds the schematics and the SPICE levels, `layout/` the core's layout script and its picture script,
`rtl/` the sequencer and its d_cosim wrapper, `model/` the real-number model, `benches/` the ngspice decks and the
sequencer's benches, `flow/` the sequencer's configuration for the stock OpenROAD flow, `scripts/` the
measurements, the model bench and the document generators (Tcl), `tests/` their tests and the planted faults,
`signoff/` the configuration, the locked limits and the pending list, and `doc/` the datasheet with its curves
(doc/figures/), the records on the model, the design review and the design notes.
