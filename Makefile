CORNER ?= tt
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
TCLSH ?= tclsh

.PHONY: all netlists headers sim test clean plots loop-behavioural loop-full contribution

all: netlists headers
	signoff sim signoff/pll.toml loop --corner $(CORNER)

netlists: build/netlist/cells.spice

# xschem writes the top level as a comment; the project's decks include it as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s build/xschem/$*.spice || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice >$@

build/netlist/cells.spice: $(NETLISTS)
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

clean:
	rm -rf build spec

test: netlists headers build/spiceinit/.spiceinit
	$(TCLSH) tests/all.tcl

# the loop on behavioural blocks, a design aid for the loop parameters
loop-behavioural:
	$(TCLSH) benches/loop_behavioural.tcl

# plots for doc/plots, from benches run here at tt
PLOT_ENV = SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=tt

plots: netlists headers build/spiceinit/.spiceinit
	$(PLOT_ENV) $(TCLSH) benches/vco.tcl
	python3 benches/plot_vco.py build/run/vco/tt/tuning.csv -o doc/plots/vco_tuning.png
	$(PLOT_ENV) $(TCLSH) benches/divider.tcl curves build/run/divider/curves
	python3 benches/plot_divider.py build/run/divider/curves doc/plots
	$(PLOT_ENV) $(TCLSH) benches/loop.tcl
	python3 benches/plot_loop.py build/run/loop/tt/phase_error.csv doc/plots/lock_transient.png

# the whole loop on transistors over 0.6 us at one corner, about 2.5 CPU-hours at tt
loop-full: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/loop.tcl full

# I/Q skew and fso shift of DIV1 with one unit of each matched group moved by one sigma,
# at a fixed DAC code and band: make contribution CODE=32 BAND=8 CORNER=tt
contribution: netlists headers build/spiceinit/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit PDK=ihp-sg13g2 SIGNOFF_CORNER=$(CORNER) \
		$(TCLSH) benches/contribution.tcl $(CODE) $(BAND)
