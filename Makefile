CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists schematics headers sim test clean edge-check model-case plots loop-behavioural loop-full crossings logic tables tables-windows contribution layout layout-plot flow soa power-record cpu-table

all: netlists headers
	signoff sim signoff/pll.toml loop --corner $(CORNER)

netlists: build/netlist/cells.spice

# each cell's schematic netlist alone, as signoff compares a layout with it
schematics: $(NETLISTS)

# xschem writes the top level as a comment; the project's decks include it as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s build/xschem/$*.spice || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice >$@

# benches run outside signoff simulate DIV1 as drawn, its netlist extracted from the layout with
# capacitance only (signoff extract, as signoff's own runs), and every other cell from its schematic
build/extracted/div2iq.spice: build/gds/div2iq.gds build/netlist/div2iq.spice
	@mkdir -p build/extracted
	signoff extract signoff/div2iq.toml div2iq >build/extracted/div2iq.log 2>&1 || { cat build/extracted/div2iq.log; exit 1; }

build/netlist/cells.spice: $(filter-out build/netlist/div2iq.spice,$(NETLISTS)) build/extracted/div2iq.spice
	cat $^ >$@

headers: build/header/tt.spice build/header/slow.spice build/header/fast.spice

build/header/%.spice: benches/lib/corners.tcl
	@mkdir -p build/header
	echo 'source benches/lib/corners.tcl; puts -nonewline [corners::header_text $*]' | $(TCLSH) >$@

# one bench outside signoff, while designing: make sim BENCH=vco CORNER=tt
sim: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/$(BENCH).tcl

build/spiceinit/.spiceinit:
	@mkdir -p build/spiceinit
	{ echo 'set num_threads=1'; echo 'set ng_nomodcheck'; \
	  for f in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$f"; done; } >$@

# drawn blocks: kit PCells to GDS, then Magic places and wires them
layout: build/gds/div2iq.gds

build/gds/div2iq_devices.gds: layout/div2iq_devices.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@ >build/gds/div2iq_devices.log

build/gds/div2iq.gds: layout/div2iq.tcl build/gds/div2iq_devices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/gds/div2iq.log 2>&1 </dev/null
	@grep -q "div2iq bbox" build/gds/div2iq.log || { tail -20 build/gds/div2iq.log; exit 1; }

layout-plot: build/gds/div2iq.gds
	$(PYTHON_EXE) layout/div2iq_png.py $< doc/plots/div2iq_layout.png

clean:
	rm -rf build spec

LOGIC_RTL := $(addprefix rtl/,pll_ctrl_pkg.sv regs.sv sequencer.sv freqcount.sv lockdet.sv refwatch.sv pll_ctrl.sv)

test: netlists headers build/spiceinit/.spiceinit build/logic/search/Vsequencer build/logic/bench/Vpll_ctrl \
		build/logic/reset/reset_tb
	$(TCLSH) tests/all.tcl
	python3 -m unittest discover -s tests -p 'test_*.py'

# the sequencer alone, answering its counts from a table, for the search test
build/logic/search/Vsequencer: rtl/pll_ctrl_pkg.sv rtl/sequencer.sv tb/search_tb.cpp
	@mkdir -p build/logic/search
	verilator --cc --exe --build -j 2 -Wall -Wno-UNUSEDPARAM --top-module sequencer \
		-Mdir build/logic/search $^ -o Vsequencer

# the logic bench and reset test, built for their own tests
build/logic/bench/Vpll_ctrl: $(LOGIC_RTL) tb/logic_tb.cpp
	@mkdir -p build/logic/bench
	verilator --cc --exe --build -j 2 -Wall -Wno-UNUSEDPARAM --top-module pll_ctrl \
		-Mdir build/logic/bench $^ -o Vpll_ctrl -CFLAGS -std=c++17

build/logic/reset/reset_tb: $(LOGIC_RTL) tb/reset_tb.sv
	@mkdir -p build/logic/reset
	iverilog -g2012 -o $@ $^

# pll_ctrl through the stock OpenROAD flow, then its power in lock at the typical corner
FLOW_WORK ?= build/flow
FLOW_CORES ?= 2
FLOW_RESULTS = $(abspath $(FLOW_WORK))/results/ihp-sg13g2/pll_ctrl/base
FLOW_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

flow:
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) \
		NUM_CORES=$(FLOW_CORES) finish
	@mkdir -p $(FLOW_WORK)/power
	iverilog -g2012 -o $(FLOW_WORK)/power/power_tb $(FLOW_RESULTS)/6_final.v \
		$(FLOW_PLATFORM)/verilog/sg13g2_stdcell.v tb/power_tb.sv
	vvp -n $(FLOW_WORK)/power/power_tb +vcd=$(FLOW_WORK)/power/locked.vcd
	FLOW_RESULTS=$(FLOW_RESULTS) POWER_VCD=$(FLOW_WORK)/power/locked.vcd \
		TYP_LIB=$(FLOW_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		sta -no_init -no_splash -exit flow/power.tcl > $(FLOW_WORK)/power/power.rpt

# the control logic's self-checking bench and its reset test
logic:
	$(TCLSH) benches/logic.tcl

# the analog part as the logic bench sees it, from the vco and divider benches at every corner
tables: netlists headers build/spiceinit/.spiceinit
	$(TCLSH) tb/tables/generate.tcl

# the tables' detector lines alone, from the lockwin and vtwin benches at every corner
tables-windows: netlists headers build/spiceinit/.spiceinit
	$(TCLSH) tb/tables/generate.tcl windows

# the model's edge formula against a transient of the feedback TSPC stage with seeded noise
# currents sized from its .noise: make edge-check CORNER=tt
edge-check: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/edgecheck.tcl

# the model test's recorded case: the figures file and printed lines of the model bench's run of
# signoff sim signoff/pll.toml model --corner slow. a run with a missed row still prints its figure of merit,
# while a bench that stopped does not
MODEL_RUN := build/signoff/pll.sim.model/spec/model/slow
model-case:
	signoff sim signoff/pll.toml model --corner slow || grep -q '^fom_db = ' $(MODEL_RUN)/command.log
	cp $(MODEL_RUN)/figures.json tests/cases/model_figures_slow.json
	cp $(MODEL_RUN)/command.log tests/cases/model_slow.txt

# the loop on behavioural blocks, a design aid for the loop parameters
loop-behavioural:
	$(TCLSH) benches/loop_behavioural.tcl

# plots for doc/plots, from benches run here at tt
PLOT_ENV = SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=tt
PLOT_RUN = make plots at tt, commit $(shell git rev-parse --short HEAD), DIV1 extracted

plots: netlists headers build/spiceinit/.spiceinit
	$(PLOT_ENV) $(TCLSH) benches/vco.tcl curves
	python3 benches/plot_vco.py build/run/vco/tt/tuning.csv -o doc/plots/vco_tuning.png \
		--title "Oscillator tuning, $(PLOT_RUN)"
	$(PLOT_ENV) $(TCLSH) benches/divider.tcl curves build/run/divider/curves
	python3 benches/plot_divider.py build/run/divider/curves doc/plots
	$(PLOT_ENV) $(TCLSH) benches/loop.tcl
	python3 benches/plot_loop.py doc/plots/lock_transient.png "settling runs, $(PLOT_RUN)" \
		"from +100 ps=build/run/loop/tt/phase_error.csv" "from -750 ps=build/run/loop/tt/phase_error_m750.csv" \
		"from +750 ps=build/run/loop/tt/phase_error_p750.csv"
	$(PLOT_ENV) $(TCLSH) benches/model.tcl
	python3 model/plot_phase_noise.py build/run/model/tt/phase_noise.csv doc/plots/phase_noise.png \
		"model, $(PLOT_RUN)"

# model/power.json, the power at tt that the figure of merit takes, from a sign-off run's loop bench
# at tt and its flow bench, each from its own run folder:
# make power-record LOOP_RUN=build/signoff/pll FLOW_RUN=build/signoff/pll RUNS="sign-off run of abc1234"
LOOP_RUN ?= build/signoff/pll
FLOW_RUN ?= $(LOOP_RUN)
RUNS ?= the runs in $(LOOP_RUN) and $(FLOW_RUN) on commit $(shell git rev-parse --short HEAD)
power-record:
	python3 model/record_power.py $(LOOP_RUN)/spec/loop/tt/command.log $(FLOW_RUN)/spec/flow/tt/command.log \
		--runs "$(RUNS)"

# CPU seconds of every bench, corner and fault rerun of a whole sign-off run, as the datasheet's table:
# make cpu-table CPU_RUN=build/signoff/pll RUNS="sign-off run of abc1234"
CPU_RUN ?= build/signoff/pll
cpu-table:
	$(TCLSH) benches/cpu_table.tcl $(CPU_RUN) "$(RUNS)"

# the whole loop on transistors over 0.6 us at one corner, about 2 CPU-hours at tt
loop-full: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/loop.tcl full

# the devices against the process specification's ratings in the whole core, outside CI
soa: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/loop.tcl soa

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot_low fast_wcs_cold slow_bcs_hot
CROSSING_BENCHES := bias chain divider iq pump vco lockwin vtwin

crossings: netlists build/spiceinit/.spiceinit $(CROSSINGS:%=build/header/%.spice)
	@mkdir -p build/crossings
	$(MAKE) -k $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(b).$(c).log)); \
	for f in build/crossings/*.log; do echo "== $$f"; grep -E '^[a-z_0-9]+ = ' $$f || echo "no figures (failed)"; done \
		| tee build/crossings/summary.txt

build/crossings/%.log:
	-SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(word 2,$(subst ., ,$*)) \
		SIGNOFF_DIR=build/crossings/$* $(TCLSH) benches/$(word 1,$(subst ., ,$*)).tcl >$@ 2>&1

# I/Q skew at the sampler and fso shift with one instance of each side of each matched group of the
# oscillator's outputs, DIV1 as extracted, the I/Q buffers and DIV1's loads moved by one sigma, at a
# fixed DAC code and band: make contribution CODE=33 BAND=9 CORNER=tt
contribution: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/contribution.tcl $(CODE) $(BAND)
