# tupclk: build, simulate and test. `make help` lists the targets.
SHELL := /bin/bash
# The kit comes from the environment (PDK_ROOT holds sky130A).
PDK_ROOT ?= $(error PDK_ROOT is not set: it must name the folder that holds sky130A)
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: help setup netlist all clean run test check signoff
help:
	@echo "make run       set up, build, and run the whole IP at tt, code 32 untrimmed (frequency, duty, current)"
	@echo "make check     set up, build, run the tests and the whole sign-off (what CI runs)"
	@echo "make test      the project's own tcltest suite"
	@echo "make netlist   xschem leaves to build/xschem/*.spice"
	@echo "make cosim     the counter as a d_cosim library (Verilator)"
	@echo "make all       everything built from source"
	@echo "make blk DECK=benches/blk/NAME.sp CORNER=tt   one block run (design records)"
	@echo "make score     the ring/cell co-design score table (outside CI)"
	@echo "make repmc     the replica's and cell's mismatch, DC (outside CI)"
	@echo "make crossings each block's shortest bench at the crossing corners (outside CI)"
	@echo "make conv      the frequency against reltol and time step (outside CI)"
	@echo "make comp-sch  re-write the generated compensation cell schematic"
	@echo "make layout    draw the core in Magic (build/layout/tupclk_core.gds)"
	@echo "make layout-png  the layout's picture for the docs (doc/layout.png)"
	@echo "make datasheet-plots  the datasheet's plots doc/ds_*.png and their tables (outside CI)"
	@echo "make jitter    the period-jitter estimate from .noise, doc/ds_jitter.txt (outside CI)"
	@echo "make ripple-sweep  frequency against supply ripple 0.1-10 MHz at tt, doc/ds_ripple.* (outside CI)"

all: netlist loop cosim core-netlist layout extract

setup:
	bash scripts/setup.sh

# The main job: the whole IP at tt with the default code 32 (untrimmed), the
# core as its extraction.
run: setup all
	signoff sim signoff/tupclk.toml clk --corner tt

test: all
	tclsh tests/all.tcl

# The acceptance check: the open items that signoff does not print itself,
# then the whole sign-off. Its last line is the verdict; only SIGNOFF PASS is signed off.
# The two configurations run at once, so the whole IP's runs fill the cores
# that the core's short sign-off leaves idle; the core's report follows.
signoff: all
	@echo "== signoff/pending (open items; rows are also in signoff's report)"
	@cat signoff/pending
	@mkdir -p build
	signoff run signoff/tupclk_core.toml >build/signoff_core.log 2>&1 & core=$$!; \
	    signoff run signoff/tupclk.toml; whole=$$?; \
	    wait $$core; rc=$$?; cat build/signoff_core.log; \
	    test $$whole -eq 0 && test $$rc -eq 0

check: setup all test signoff

netlist: $(NET)

# xschem writes its top cell with the .subckt lines commented out; they are
# restored so that the leaf can be included by plain decks.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@

clean:
	rm -rf build

# The core's schematic as one file, for signoff/tupclk_core.toml (the core
# alone, kind analog): its three leaves, then the ring and core levels with
# their .include lines dropped, since the leaves and the ring come first.
CORE_LEAVES := build/xschem/tupclk_comp.spice build/xschem/tupclk_replica.spice build/xschem/tupclk_dcell.spice
.PHONY: core-netlist
core-netlist: build/core/tupclk_core.spice
build/core/tupclk_core.spice: $(CORE_LEAVES) spice/tupclk_ring.spice spice/tupclk_core.spice
	@mkdir -p build/core
	{ echo '* tupclk_core, flattened into one file by make core-netlist (generated)'; \
	  cat $(CORE_LEAVES); grep -vi '^\.include' spice/tupclk_ring.spice; \
	  grep -vi '^\.include' spice/tupclk_core.spice; } >$@

# Block runs outside sign-off (design-review records, block characterisation):
#   make blk DECK=benches/blk/NAME.sp CORNER=tt [TEMP=..] [VDD=..]
# The deck's title line is replaced by the corner's model cards and every
# leaf netlist; it runs from the project's root, so .include spice/... works.
CORNER ?= tt
BLKDIR = build/blk/$(basename $(notdir $(DECK)))-$(CORNER)$(if $(TEMP),-t$(TEMP))$(if $(VDD),-v$(VDD))
.PHONY: blk
blk: netlist
	@test -f "$(DECK)" || { echo "make blk needs DECK=benches/blk/NAME.sp"; exit 2; }
	@mkdir -p $(BLKDIR)
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >$(BLKDIR)/.spiceinit
	@{ head -n 1 $(DECK); tclsh scripts/kit_header.tcl $(CORNER) $(or $(TEMP),-) $(or $(VDD),-); \
	   cat /dev/null $(wildcard build/xschem/*.spice); tail -n +2 $(DECK); } >$(BLKDIR)/run.sp
	SPICE_USERINIT_DIR=$(BLKDIR) ngspice -b $(BLKDIR)/run.sp >$(BLKDIR)/run.log 2>&1; \
	    rc=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' $(BLKDIR)/run.log; \
	    if [ $$rc -ne 0 ] || grep -qiE '^(error|fatal)|timestep too small|simulation\(s\) aborted' $(BLKDIR)/run.log; then \
	    echo "block run failed: $(BLKDIR)/run.log"; exit 1; fi

# Sweeps and records outside CI (results recorded in doc/design-notes.md):
#   make crossings   each block's shortest bench at the crossing corners
#   make conv        the whole-IP frequency point against reltol and step
#   make score       the ring/cell co-design score table of the product core
#                    (CAND=build/sweep/NAME.tcl for a candidate of core_cand.tcl)
#   make repmc       the replica's and cell's mismatch, 40 kit samples (DC)
#   make comp-sch    re-writes xschem/tupclk_comp.sch from scripts/gen_comp.tcl
.PHONY: crossings conv score repmc comp-sch
score: netlist
	tclsh benches/blk/core_score.tcl $(or $(CAND),product)
repmc: netlist
	tclsh benches/blk/rep_mc.tcl 40 tt
comp-sch:
	tclsh scripts/gen_comp.tcl -layout layout/r201_units.tcl
crossings: netlist loop
	tclsh benches/crossings/run.tcl
conv: netlist
	for c in tt ss_cold ff_hot; do tclsh benches/blk/conv.tcl $$c 32 & done; wait

# The counter for ngspice's d_cosim, compiled by ngspice's own vlnggen script
# (Verilator, -Os, no -march=native). The library is named after the .v file.
RTL := rtl/tupclk_counter.sv
.PHONY: cosim
cosim: build/cosim/tupclk_counter_cosim.so
build/cosim/tupclk_counter_cosim.so: rtl/tupclk_counter_cosim.v $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module tupclk_counter_cosim -Wall \
	    ../../rtl/tupclk_counter_cosim.v $(addprefix ../../,$(RTL)) >vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Loop-gain copies for the stability benches. The LDO's loop closes behind
# its ports (VREF -> R202/R203 -> FB -> M1's gate), so ldo_ac probes it on a
# copy of the very netlist (and of any planted fault) in which M1's gate is
# a port of its own, FBG, beside FB: the deck puts a Tian probe between them.
.PHONY: loop
loop: build/loop/tupclk_ldo_lg.spice
build/loop/tupclk_ldo_lg.spice: build/xschem/tupclk_ldo.spice
	@mkdir -p build/loop
	awk 'BEGIN{IGNORECASE=1} \
	    /^\.subckt tupclk_ldo / {$$2="tupclk_ldo_lg"; $$0=$$0" FB FBG"; n++} \
	    /^\.ends/ {$$0=".ends tupclk_ldo_lg"} \
	    $$1=="XM1" {if ($$3!="FB") {print "XM1 gate is not FB" > "/dev/stderr"; exit 1}; $$3="FBG"; m++} \
	    {print} END{if (n!=1 || m!=1) exit 1}' $< >$@ || { rm -f $@; exit 1; }

# The drawn core: layout/tupclk_core.tcl in Magic, batch, with the kit's own
# device generators; GDS only (no .mag files), in build/layout/. The R201
# unit table it reads is written by scripts/gen_comp.tcl (generated, committed).
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SRC := $(wildcard layout/*.tcl)
.PHONY: layout layout-png
layout: build/layout/tupclk_core.gds
build/layout/tupclk_core.gds: $(LAYOUT_SRC)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tupclk_core.tcl \
	    </dev/null >magic.log 2>&1 || { tail -n 30 build/layout/magic.log; exit 1; }
	@grep -q '^tupclk_core: written' build/layout/magic.log || { tail -n 30 build/layout/magic.log; \
	    echo "Magic wrote no build/layout/tupclk_core.gds"; exit 1; }
	@test -s $@

# The netlist that the benches simulate: Magic's extraction through signoff
# (LVS match, capacitance only, the schematic's net names), reduced by
# scripts/reduce_extracted.tcl (parallel fingers and units merged, shorted
# dummies dropped; nets and capacitors unchanged).
.PHONY: extract
extract: build/layout/tupclk_core.sim.spice
build/layout/tupclk_core.sim.spice: build/layout/tupclk_core.gds build/core/tupclk_core.spice scripts/reduce_extracted.tcl
	signoff extract -D sim= signoff/tupclk_core.toml tupclk_core
	tclsh scripts/reduce_extracted.tcl build/extracted/tupclk_core.spice $@

# The layout's picture (committed): KLayout with the kit's layer colours.
layout-png: build/layout/tupclk_core.gds
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $< doc/layout.png

# The datasheet's plots and the period-jitter estimate (outside CI): the
# whole IP with the core's extraction at the locked corners, at most two
# ngspice sessions at once; doc/ds_NAME.png and doc/ds_NAME.txt (the
# numbers, what made them, the date and the cost).
.PHONY: datasheet-plots jitter ripple-sweep
datasheet-plots: netlist build/layout/tupclk_core.sim.spice
	tclsh scripts/ds_plots.tcl
jitter: netlist build/layout/tupclk_core.sim.spice
	tclsh scripts/jitter.tcl

# Supply ripple of 20 mV pp from 0.1 to 10 MHz at tt, two sessions
# (doc/ds_ripple.png and doc/ds_ripple.txt; about 16 minutes, 31 CPU minutes).
ripple-sweep: netlist build/layout/tupclk_core.sim.spice
	tclsh scripts/ripple_sweep.tcl
