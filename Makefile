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
