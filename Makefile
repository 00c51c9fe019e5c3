# tupclk: build, simulate and test. `make help` lists the targets.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: help netlist all clean
help:
	@echo "make netlist   xschem leaves to build/xschem/*.spice"
	@echo "make all       everything built from source"

all: netlist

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
