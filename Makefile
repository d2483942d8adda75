# radar_rx build and sign-off

PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := lna squarer integrator comparator bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlist cosim layout sequencer flow test check clean crossed ripple-sweep skew-sweep headroom supply-probe

all: build
	$(SIGNOFF) sim signoff/radar_rx.toml detect --corner tt

build: netlist cosim

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and an in-memory undo store when several start at once
build/netlist/%.spice: circuits/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) -n -s -q -x -o $(@D) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/circuits' $<
	@if grep -q 'IS MISSING' $@; then echo "$@: a symbol is missing" >&2; rm -f $@; exit 1; fi
	$(if $(filter lna,$*),cat circuits/coil.spice >> $@)

# the coils are lumped models outside the drawn core, carried with the LNA
build/netlist/lna.spice: circuits/coil.spice

# the core's layout, drawn in Magic from the kit's device generators; LAYOUT_CELLS=squarer draws one leaf alone
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS ?= squarer integrator comparator rx_core

layout: layout/rx_core.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout LAYOUT_CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) layout/rx_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }

# the sequencer as a shared library for d_cosim; vlnggen names its output after the first .v file, so rename it
RTL := rtl/rx_sequencer_cosim.sv rtl/rx_sequencer.sv

cosim: build/cosim/rx_sequencer.so

build/cosim/rx_sequencer.so: $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(RTL:%=$(CURDIR)/%) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

# sequencer bench over every code in Verilator, and the reset test in Icarus; each prints its figures
sequencer: $(RTL) benches/sequencer/sequencer_tb.sv benches/sequencer/reset_tb.sv
	rm -rf build/sequencer && mkdir -p build/sequencer
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL -Wno-PROCASSINIT --top-module sequencer_tb \
	  -Mdir build/sequencer/verilator benches/sequencer/sequencer_tb.sv rtl/rx_sequencer.sv \
	  > build/sequencer/verilator.log 2>&1 || { cat build/sequencer/verilator.log; exit 1; }
	build/sequencer/verilator/Vsequencer_tb
	iverilog -g2012 -o build/sequencer/reset.vvp benches/sequencer/reset_tb.sv rtl/rx_sequencer.sv
	vvp -n build/sequencer/reset.vvp

# the sequencer through the stock OpenROAD flow, then its slack at both kit corners and the violations left
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow

flow: rtl/rx_sequencer.sv flow/config.mk flow/constraint.sdc flow/figures.tcl scripts/flow_reports.tcl
	rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk RADAR_ROOT=$(CURDIR) \
	  WORK_HOME=$(FLOW_WORK) NUM_CORES=2 > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	RADAR_ROOT=$(CURDIR) WORK_HOME=$(FLOW_WORK) FLOW_HOME=$(FLOW_HOME) \
	  openroad -exit -no_init flow/figures.tcl > $(FLOW_WORK)/figures.log 2>&1 || { cat $(FLOW_WORK)/figures.log; exit 1; }
	grep -E '^[a-z_]+ = ' $(FLOW_WORK)/figures.log

test:
	tclsh tests/run.tcl

# every configuration is run, and the open items are printed whatever the verdicts
check: build test
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# runs outside CI, recorded in doc/design_notes.rst

# detection with 20 mV peak to peak of supply ripple at ss_cold, at eight frequencies from 1 to 200 MHz;
# benches/ripple.sp keeps the weakest
RIPPLE_HZ := 1e6,2e6,5e6,10e6,20e6,50e6,100e6,200e6

ripple-sweep: build
	$(SIGNOFF) sim signoff/radar_rx.toml ripple --corner ss_cold --samples 0 --at ripple_hz=$(RIPPLE_HZ)

# the detect pattern at ss_cold with each switch phase in turn 20 ps later than its complement, by a larger wire
# resistance after its driver (the fixture that scripts/skew_fixture.tcl writes from the channel and chain; 1.5
# kohm on every phase gives 2 to 18 ps, and the values below add about 20 ps to the one phase at ss_cold, which the
# bench prints), and with none moved (1.5 kohm everywhere), two runs at a time
SKEWED := skew_az=9.3k skew_az_b=16.7k skew_rst=3.15k skew_rst_b=3.27k skew_gate=3.97k skew_gate_b=3.75k

build/skew/skew_chain.spice: scripts/skew_fixture.tcl circuits/rx_channel.spice benches/chain.spice
	tclsh scripts/skew_fixture.tcl build/skew

skew-sweep: build build/skew/skew_chain.spice
	printf '%s\n' skew_az=1.5k $(SKEWED) | xargs -P 2 -I SETTING sh -c 'setting=SETTING; \
	  $(SIGNOFF) sim benches/outside_ci.toml skew --corner ss_cold --samples 0 --at $$setting \
	    --out build/signoff/skew_$${setting%%=*}$$(test $$setting = skew_az=1.5k && echo _none)'

# Vds - Vdsat of the stacked devices of every block at the five corners
headroom: build
	$(SIGNOFF) sim benches/outside_ci.toml headroom_frontend headroom_integrator headroom_comparator --samples 0 -j 2 \
	  --out build/headroom

# where supply ripple enters the integrator: small-signal, per volt on vdd, at the five corners
supply-probe: build
	$(SIGNOFF) sim benches/outside_ci.toml supply_probe --samples 0 -j 2 --out build/supply_probe

# crossed corners, kept out of signoff/ so that CI does not run them; one short bench for each block
CROSSINGS := ss_bcs_cold,ff_wcs_cold,ff_hot_1v08,ss_cold_1v32
CROSSED_BENCHES := frontend startup bias loops offset overload

crossed: build
	$(SIGNOFF) sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossed

clean:
	rm -rf build
