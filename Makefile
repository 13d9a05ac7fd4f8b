# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist main test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile ./xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/netlist -N $*.spice $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

test: netlist
	$(PYTHON) -m pytest -q tests

# the whole-macro benches at the typical corner
main: netlist
	for bench in sparam system settle power; do \
	  signoff sim signoff/tamps.toml $$bench --corner tt || exit 1; \
	done

signoff: netlist
	signoff run signoff/tamps.toml

clean:
	rm -rf build
