# TAMPS build: xschem netlists of the leaf cells, then the checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
PACKAGES := numpy scipy scikit-rf pytest matplotlib klayout

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all deps netlist logic logic-test flow sheets layout extracted resistance plot floorplan main test signoff crossings \
  crossing-runs datasheet sweep sweep-runs spread clean

all: netlist layout extracted

netlist: $(NETLISTS) logic build/benches/testpin_clock.spice

# the tester's TCLK for the test-pin bench, every edge written out
build/benches/testpin_clock.spice: benches/tester_clock.py
	@mkdir -p $(dir $@)
	$(PYTHON) benches/tester_clock.py $@

# test sequencer: Yosys to the kit's cells, then the same netlist as SPICE for the benches
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

logic: build/netlist/tamps_seq.spice

build/logic/tamps_seq.v: rtl/tamps_seq.sv rtl/synth.tcl
	@mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -c rtl/synth.tcl

build/netlist/tamps_seq.spice: build/logic/tamps_seq.v rtl/verilog_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) rtl/verilog_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Icarus benches on the RTL and on the gates, and the stock OpenROAD flow
logic-test: build/logic/tamps_seq.v
	tests/logic/run.sh

flow: rtl/tamps_seq.sv
	flow/run.sh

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

# resistance from each port to every bank's terminals, and each line node's wiring capacitance
resistance: build/extracted/tamps_var_rf.spice
	$(PYTHON) layout/net_resistance.py $<

plot: build/gds/tamps_var.gds
	klayout -zz -r layout/plot.py -rd gds=build/gds/tamps_var.gds -rd png=doc/tamps_var_layout.png

# inductors, DC blocks and detector tap placed against the array's pins; prints the route table
floorplan: deps build/gds/tamps_var.gds
	$(PYTHON) layout/floorplan.py --gds build/gds/tamps_var.gds --line spice/tamps_line.spice --png doc/tamps_floorplan.png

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

# the whole-macro benches at the typical corner, side by side
main: deps netlist layout extracted
	signoff sim -j 4 signoff/tamps.toml sparam system settle power --corner tt

signoff: netlist layout extracted
	signoff run signoff/tamps.toml
	signoff run signoff/tamps_var.toml

# Corner crossings, outside CI: each block's shortest bench at the crossings its ranges allow.
# Every run goes through crossings/tamps_crossings.toml, which adds the passive crossings' own corners and a
# longer time-out to signoff/tamps.toml.
CROSSINGS := ss_132v ss_res_bcs ff_85c_108v ff_m20c_108v ff_res_wcs
CROSSING_BENCHES := sparam varactor_range ctrl_range dac_settle buffer_loop startup follower_dc follower_loop detector
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(c)_$(b).log))
CROSSING_INPUTS := $(NETLISTS) $(wildcard benches/*.sp benches/post/*.py spice/*.spice signoff/*.toml) \
  crossings/tamps_crossings.toml

ff_85c_108v_where := crossings/tamps_crossings.toml, --corner fast_hot --at vdd=1.08
ff_m20c_108v_where := crossings/tamps_crossings.toml, --corner fast_hot --at temp=-20 --at vdd=1.08
ss_132v_where := crossings/tamps_crossings.toml, --corner slow_cold --at vdd=1.32
ss_res_bcs_where := crossings/tamps_crossings.toml, --corner slow_res_bcs
ff_res_wcs_where := crossings/tamps_crossings.toml, --corner fast_res_wcs

crossings: netlist
	$(MAKE) -j 2 crossing-runs
	CROSSINGS_COMMIT=$$(git rev-parse --short HEAD) \
	  $(PYTHON) crossings/collect.py crossings/tamps_crossings.toml $(CROSSING_LOGS) > doc/crossings.md.tmp
	mv doc/crossings.md.tmp doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

# The log is moved into place only when the run has ended, so an interrupted run is redone; a failed run
# keeps its log and exit status, and the table counts it as missed.
comma := ,
crossing_of = $(firstword $(foreach c,$(CROSSINGS),$(if $(filter $(c)_%,$(1)),$(c))))
bench_of = $(patsubst $(call crossing_of,$(1))_%,%,$(1))
where_of = $($(call crossing_of,$(1))_where)
# code 31's ceiling is judged on every mismatch sample, as in CI
ctrl_range_samples := --samples 10
sim_of = signoff sim -j 1 $(word 1,$(subst $(comma), ,$(call where_of,$(1)))) $(call bench_of,$(1)) \
  $(wordlist 2,99,$(subst $(comma), ,$(call where_of,$(1)))) $($(call bench_of,$(1))_samples) --out build/crossings/$(1)

build/crossings/%.log: $(CROSSING_INPUTS)
	@mkdir -p build/crossings
	{ echo "# crossing $(call crossing_of,$*)"; echo "# bench $(call bench_of,$*)"; echo "# command $(call sim_of,$*)"; \
	  $(call sim_of,$*) 2>&1; echo "# exit $$?"; } > $@.tmp
	mv $@.tmp $@

# The datasheet and its plots from recorded runs: RUN and VAR_RUN are the signoff run folders of
# signoff/tamps.toml and signoff/tamps_var.toml, and LABEL names the run in every figure's source.
RUN ?= build/signoff/tamps
VAR_RUN ?= build/signoff/tamps_var
RECORDS ?= records
GDS ?= build/gds/tamps_var.gds
LABEL ?=

datasheet:
	@test -n "$(LABEL)" || { echo "datasheet: give LABEL, for example LABEL='CI run of commit abc1234'"; exit 1; }
	$(PYTHON) doc/make_datasheet.py --run $(RUN) --var-run $(VAR_RUN) --records $(RECORDS) --gds $(GDS) --label "$(LABEL)"

# Model records, outside CI: each run goes through records/model_runs.toml, which adds the model's sweep and
# spread benches to signoff/tamps.toml; temperature and supply move with --at on signoff's corners. A failed run
# keeps its log and exit status, and the summary lists it as failed.
MODEL_INPUTS := $(NETLISTS) $(wildcard model/*.py spice/*.spice signoff/*.toml) records/model_runs.toml
SWEEP_RUNS := tt_m20c tt_27c tt_85c ss_m20c ss_27c ss_85c ff_m20c ff_27c ff_85c tt_27c_108v tt_27c_132v \
  ss_27c_132v ff_27c_108v
SWEEP_LOGS := $(patsubst %,build/records/sweep_%.log,$(SWEEP_RUNS))

tt_m20c_where := --corner tt --at temp=-20
tt_27c_where := --corner tt
tt_85c_where := --corner tt --at temp=85
ss_m20c_where := --corner slow_cold
ss_27c_where := --corner slow_cold --at temp=27
ss_85c_where := --corner slow_cold --at temp=85
ff_m20c_where := --corner fast_hot --at temp=-20
ff_27c_where := --corner fast_hot --at temp=27
ff_85c_where := --corner fast_hot
tt_27c_108v_where := --corner tt --at vdd=1.08
tt_27c_132v_where := --corner tt --at vdd=1.32
ss_27c_132v_where := --corner slow_cold --at temp=27 --at vdd=1.32
ff_27c_108v_where := --corner fast_hot --at temp=27 --at vdd=1.08

sweep_sim = signoff sim -j 1 records/model_runs.toml model_sweep $($(1)_where) --out build/records/sweep_$(1)
now = $$(date -u +%Y-%m-%dT%H:%MZ)

sweep: netlist layout extracted
	@mkdir -p build/records
	$(MAKE) -j 2 sweep-runs; \
	$(PYTHON) -m model.records sweep --csv records/sweep.csv --md records/sweep.md \
	  --command "make sweep" --date "$(now)" --status $$? $(SWEEP_LOGS)

sweep-runs: $(SWEEP_LOGS)

build/records/sweep_%.log: $(MODEL_INPUTS)
	@mkdir -p build/records
	{ echo "# run $*"; echo "# command $(call sweep_sim,$*)"; echo "# date $(now)"; echo "# out build/records/sweep_$*"; \
	  $(call sweep_sim,$*) 2>&1; echo "# exit $$?"; } > $@.tmp
	mv $@.tmp $@

SPREAD_SAMPLES := 20
spread_nominal := signoff sim -j 1 records/model_runs.toml model_spread --corner tt --out build/records/spread_nominal
spread_samples := signoff sim -j 2 records/model_runs.toml model_spread --corner tt --samples $(SPREAD_SAMPLES) \
  --out build/records/spread_samples

spread: netlist layout extracted
	@mkdir -p build/records
	{ echo "# run nominal"; echo "# command $(spread_nominal)"; echo "# date $(now)"; \
	  echo "# out build/records/spread_nominal"; $(spread_nominal) 2>&1; echo "# exit $$?"; } > build/records/spread_nominal.log; \
	{ echo "# run samples"; echo "# command $(spread_samples)"; echo "# date $(now)"; \
	  echo "# out build/records/spread_samples"; $(spread_samples) 2>&1; echo "# exit $$?"; } > build/records/spread_samples.log; \
	status=$$(grep -h '^# exit' build/records/spread_nominal.log build/records/spread_samples.log | \
	  awk '$$3 != 0 { bad = 1 } END { print bad + 0 }'); \
	$(PYTHON) -m model.records spread --csv records/spread.csv --md records/spread.md --count $(SPREAD_SAMPLES) \
	  --nominal build/records/spread_nominal.log --samples build/records/spread_samples.log \
	  --command "make spread" --date "$(now)" --status $$status

clean:
	rm -rf build
