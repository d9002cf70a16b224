# OFCC front end

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

# Let a failed signoff show through the tee of its log
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/tia.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CI_CORNERS := tt,slow_cold,slow_hot,fast_hot
comma := ,
CROSSINGS := tt,slow_cold,slow_hot,fast_hot,ff_hot_low,sf_cold_low,fs_cold_low,ss_bcs_hot,ff_wcs_cold
RECORDS_PLAIN := signoff sim bench/outside_ci_records.toml model ac step noise loop ac_cpd loop_both --corner $(CI_CORNERS) -j 4 --out build/records/plain
RECORDS_CPD := signoff sim bench/outside_ci_records.toml ac_cpd step_cpd noise_cpd --corner $(CI_CORNERS) --at cpd=0.2p,1p -j 4 --out build/records/cpd
BENCH ?= ac
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all setup decks layout test bench signoff check offset200 crossings contributions wells records records-doc model-crossings dcc-crossings dcc-budgets plots proofs latchup layout-png clean

all: decks layout

# Set up the Python environment
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Write the generated bench files
decks: bench/prbs7.spice bench/op.sp bench/tia_top_open.spice

bench/prbs7.spice: bench/prbs7.py
	cd bench && python3 prbs7.py

bench/op.sp: bench/op_deck.py $(wildcard ip/*.spice)
	cd bench && python3 op_deck.py

bench/tia_top_open.spice: bench/open_top.py ip/tia_top.spice
	cd bench && python3 open_top.py

# Draw the core, the sink pair, the cancellation loop and the bias block
CELLS := tia_core sink dcc bias
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/primitives.py
	klayout -zz -r $<

# Run the measurement tests
test: setup
	$(PYTHON) -m pytest -q tests

# Run one bench at one corner
bench: setup decks layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 1

# Run the whole sign-off of every configuration, one after another
signoff: setup decks layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status

# Run the tests, the own LU.b check on the drawn core, then the sign-off
check: test latchup signoff

# Run 200 offset samples at slow_cold, recorded in doc/offset200.md
offset200: setup decks layout
	signoff sim $(CONFIG) offset --corner slow_cold --samples 200 -j $(JOBS) --out build/offset200 | tee build/offset200.log

# Run the short benches at the crossings, recorded in doc/crossings.md
crossings: setup decks layout
	signoff sim bench/outside_ci.toml ac step loop --corner $(CROSSINGS) -j $(JOBS) --out build/crossings | tee build/crossings.log
	signoff sim bench/outside_ci_schematic.toml op --corner $(CROSSINGS) -j $(JOBS) --out build/crossings_headroom | tee -a build/crossings.log

# Rank the noise contributions at fast_hot and tt, recorded in doc/noise_contributions.md
contributions: setup decks layout
	signoff sim bench/outside_ci_schematic.toml contributions --corner fast_hot,tt -j 2 --out build/contributions | tee build/contributions.log

# Run ac, step and loop with the inner well junctions where the loops are least damped, recorded in
# doc/well_junctions.md
# The step runs at the 10 ps that CI shortened, because its row at ss_bcs_hot has the least room, and over
# the 30 mismatch samples of that row.
wells: setup decks layout
	signoff sim bench/outside_ci_wells.toml ac loop wellcap --corner fast_hot,ss_bcs_hot -j 3 --out build/wells | tee build/wells.log
	signoff sim bench/outside_ci_wells.toml step --corner fast_hot,ss_bcs_hot --at tmax=10p -j $(JOBS) --out build/wells_step \
	  | tee -a build/wells.log

# Run the model and the transistor benches at the CI corners, recorded in doc/model_records.md
records: setup decks layout
	@rm -rf build/records/plain build/records/cpd; \
	mkdir -p build/records; \
	{ git rev-parse --short HEAD; git status --porcelain --untracked-files=no; } > build/records/commit.txt; \
	printf '%s\n' "$(RECORDS_PLAIN)" "$(RECORDS_CPD)" > build/records/commands.txt; \
	status=0; \
	echo "make: $(RECORDS_PLAIN)"; \
	$(RECORDS_PLAIN) | tee build/records/plain.log || status=1; \
	echo "make: $(RECORDS_CPD)"; \
	$(RECORDS_CPD) | tee build/records/cpd.log || status=1; \
	$(PYTHON) -m model.records build/records --output doc || status=1; \
	exit $$status

# Run the benches of the cancellation loop at the crossings, nominal devices, recorded in doc/crossings.md
DCC_BENCHES := dcc_range dcc_ac dcc_eye dcc_noise dcc_vos dcc_psrr dcc_settle dcc_pm dcc_off rssi
dcc-crossings: setup decks layout
	signoff sim bench/outside_ci.toml $(DCC_BENCHES) --corner $(subst $(CI_CORNERS)$(comma),,$(CROSSINGS)) \
	  --samples 0 -j $(JOBS) --out build/dcc_crossings | tee build/dcc_crossings.log

# Run the model bench at the crossings, recorded in doc/crossings.md
model-crossings: setup decks layout
	signoff sim bench/outside_ci.toml model --corner ff_hot_low,sf_cold_low,fs_cold_low,ss_bcs_hot,ff_wcs_cold -j 4 --out build/model_crossings | tee build/model_crossings.log

# Run the budgets of the cancellation loop at the CI corners on the schematics, since they probe devices by name,
# recorded in doc/dcc_budgets.md
dcc-budgets: setup decks layout
	signoff sim bench/outside_ci_dcc.toml dcc_slew dcc_headroom dcc_cap dcc_cmr dcc_contributions --corner $(CI_CORNERS) --schematic -j 3 --out build/dcc_budgets | tee build/dcc_budgets.log
	signoff sim signoff/tia.toml dcc_ac dcc_vos --corner $(CI_CORNERS) -j 3 --out build/dcc_budgets_ci | tee -a build/dcc_budgets.log

# Write doc/model_records.md again from the run folders of the last make records
records-doc: setup
	$(PYTHON) -m model.records build/records --output doc

# Draw the datasheet curves from the last sign-off run, with the supply rejection swept in a run of its own
plots: setup decks layout
	signoff sim $(CONFIG) psrr --corner $(CI_CORNERS) --at curve=1 -j $(JOBS) --out build/curves | tee build/curves.log
	$(PYTHON) doc/plots.py build/signoff/tia/spec --psrr build/curves/spec --output doc

# Rerun at fast_hot every bench whose time step, run length or sweep CI shortened at its earlier setting, and
# every bench without the shunt from each node to ground, recorded in doc/ci_time.md beside the CI run of the
# same commit
PROOF = signoff sim $(CONFIG) --corner fast_hot -j 2
proofs: setup decks layout
	@mkdir -p build/proofs; \
	proof() { name=$$1; shift; echo "make: $(PROOF) $$* --out build/proofs/$$name"; \
	  $(PROOF) "$$@" --out build/proofs/$$name > build/proofs/$$name.log 2>&1; }; \
	proof step step --at tmax=10p & \
	proof function function --at tmax=50p & \
	proof dcc_eye dcc_eye --at lead=400n --at tmax=50p & \
	proof thd thd --at tmax=0.1n & \
	proof offset offset --at tstop=1u --at tmax=1n & \
	proof psrr psrr dcc_psrr --at curve=1 & \
	proof dcc_settle dcc_settle --at tmax=100n & \
	proof rssi rssi --at sweep_step=2u & \
	proof shunt ac noise step psrr offset power thd function loop dcc_range dcc_ac dcc_eye dcc_noise dcc_vos \
	  dcc_psrr dcc_settle dcc_pm dcc_off rssi model -D shunt= & \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for name in step function dcc_eye thd offset psrr dcc_settle rssi shunt; do echo "== $$name"; grep -v '^N/A' build/proofs/$$name.log; done; \
	exit $$status

# Check LU.b on every drawn cell with the project's own script
latchup: setup layout
	@status=0; for cell in $(CELLS); do $(PYTHON) layout/latchup.py build/layout/$$cell.gds || status=1; done; exit $$status

# Draw the layout pictures of the drawn cells
layout-png: doc/layout.png $(filter-out doc/layout_tia_core.png,$(CELLS:%=doc/layout_%.png))

doc/layout.png: doc/layout_plot.py build/layout/tia_core.gds | setup
	$(PYTHON) doc/layout_plot.py build/layout/tia_core.gds --output $@

doc/layout_%.png: doc/layout_plot.py build/layout/%.gds | setup
	$(PYTHON) doc/layout_plot.py build/layout/$*.gds --output $@

clean:
	rm -rf build
