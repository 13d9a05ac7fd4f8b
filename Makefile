# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
PACKAGES := numpy scipy scikit-rf pytest matplotlib

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all deps netlist schematics sheets main test signoff clean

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
	$(PYTHON) xschem/gen/make_line.py

# sheets for the documentation, drawn on a white background
SHEETS := tamps_buf tamps_bias

sheets: $(patsubst %,doc/%.png,$(SHEETS))

doc/%.png: xschem/%.sch xschem/xschemrc xschem/inline_svg_styles.py
	@mkdir -p build/sheets $(HOME)/.xschem
	cd xschem && xschem -q -x --rcfile ./xschemrc --tcl 'set undo_type memory; set dark_colorscheme 0' \
	  --command 'xschem print svg ../build/sheets/$*.svg 4000 4000' --quit $*.sch > ../build/sheets/$*.log 2>&1
	$(PYTHON) xschem/inline_svg_styles.py build/sheets/$*.svg build/sheets/$*.flat.svg
	convert -font DejaVu-Sans build/sheets/$*.flat.svg -background white -flatten -trim +repage \
	  -bordercolor white -border 40 -colors 32 -depth 8 $@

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
