# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all netlist schematics layout extracted plot main test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile ./xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o ../build/netlist -N $*.spice $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# varactor array: Magic writes the GDS, then EXTBlock goes over each rppd (Magic leaves it out)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/tamps_var.gds

build/gds/tamps_var.gds: layout/tamps_var.tcl layout/extblock.py
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tamps_var.tcl < /dev/null > build/gds/tamps_var.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@ (see build/gds/tamps_var.log)"; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=$@

# Magic's netlist from signoff, then rfmode=1 back on every finger
extracted: build/gds/tamps_var.gds build/netlist/tamps_var.spice
	signoff extract signoff/tamps_var.toml -D rf= tamps_var
	$(PYTHON) layout/rfmode.py build/extracted/tamps_var.spice build/netlist/tamps_var.spice build/extracted/tamps_var_rf.spice

plot: build/gds/tamps_var.gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/tamps_var.gds -rd png=doc/tamps_var_layout.png

# leaf schematics written by their generators in xschem/gen
schematics:
	$(PYTHON) xschem/gen/make_bias.py xschem/tamps_bias.sch
	$(PYTHON) xschem/gen/make_buf.py xschem/tamps_buf.sch
	$(PYTHON) xschem/gen/make_dac.py xschem/tamps_dac.sch
	$(PYTHON) xschem/gen/make_atest.py xschem/tamps_atest.sch
	$(PYTHON) xschem/gen/make_line.py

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
