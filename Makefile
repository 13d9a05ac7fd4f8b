# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
PACKAGES := numpy scipy scikit-rf pytest matplotlib

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all deps netlist schematics main test signoff clean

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
	$(PYTHON) xschem/gen/make_bias.py xschem/tamps_bias.sch
	$(PYTHON) xschem/gen/make_buf.py xschem/tamps_buf.sch
	$(PYTHON) xschem/gen/make_dac.py xschem/tamps_dac.sch
	$(PYTHON) xschem/gen/make_atest.py xschem/tamps_atest.sch
	$(PYTHON) xschem/gen/make_line.py

# the Python packages that the model, the post-processors and the tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)

test: deps netlist
	$(PYTHON) -m pytest -q tests

# the whole-macro benches at the typical corner
main: deps netlist
	for bench in sparam system settle power; do \
	  signoff sim signoff/tamps.toml $$bench --corner tt || exit 1; \
	done

signoff: netlist
	signoff run signoff/tamps.toml

clean:
	rm -rf build
