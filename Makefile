# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist schematics test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile ./xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/netlist -N $*.spice $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# leaf schematics written by their generators in xschem/gen
schematics:
	for generator in xschem/gen/make_*.py; do \
	  cell=$${generator#xschem/gen/make_}; \
	  $(PYTHON) $$generator xschem/tamps_$${cell%.py}.sch || exit 1; \
	done

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/tamps.toml

clean:
	rm -rf build
