# tupclk: build, simulate and test. `make help` lists the targets.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: help netlist all clean
help:
	@echo "make netlist   xschem leaves to build/xschem/*.spice"
	@echo "make cosim     the counter as a d_cosim library (Verilator)"
	@echo "make all       everything built from source"

all: netlist cosim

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
	@{ head -n 1 $(DECK); tclsh scripts/kit_header.tcl $(CORNER) $(TEMP) $(VDD); \
	   cat /dev/null $(wildcard build/xschem/*.spice); tail -n +2 $(DECK); } >$(BLKDIR)/run.sp
	SPICE_USERINIT_DIR=$(BLKDIR) ngspice -b $(BLKDIR)/run.sp >$(BLKDIR)/run.log 2>&1; \
	    rc=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' $(BLKDIR)/run.log; \
	    if [ $$rc -ne 0 ] || grep -qiE '^(error|fatal)|timestep too small|simulation\(s\) aborted' $(BLKDIR)/run.log; then \
	    echo "block run failed: $(BLKDIR)/run.log"; exit 1; fi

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
