PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/sietempmonitor.toml

.PHONY: all venv netlist model gds lef pytest signoff test ptat ptat-codes crossings ramp-1ms startup-forced trim-200 \
	trim-yield datasheet-runs plots layout-plot enable-pulse off-current-crossings descriptions pending clean

all: netlist gds lef model

# PYTHON ENVIRONMENT
# The benches run their scripts as modules from the project's root, so the package is
# imported from the tree and only its dependencies are installed. klayout is there for the
# layout script, which the planted layout fault reruns with the venv first on the PATH.
$(VENV)/bin/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib pytest klayout
	touch $@

venv: $(VENV)/bin/activate

# GENERATED NETLISTS
build/netlist/tsm_mirror.spice: netlist/tsm_mirror.py
	mkdir -p build/netlist
	$(PYTHON) netlist/tsm_mirror.py $@

netlist: build/netlist/tsm_mirror.spice

# VERILOG-A MODEL
build/veriloga/sietempmonitor.osdi: veriloga/sietempmonitor.va
	mkdir -p build/veriloga
	openvaf $< -o $@

model: build/veriloga/sietempmonitor.osdi

# LAYOUT
# Every script in layout/ but the shared drawing module writes build/gds/CELL.gds.
LAYOUT_SCRIPTS := $(filter-out layout/drawing.py,$(wildcard layout/*.py))

build/gds/%.gds: layout/%.py layout/drawing.py $(VENV)/bin/activate
	$(VENV)/bin/python layout/$*.py

gds: $(patsubst layout/%.py,build/gds/%.gds,$(LAYOUT_SCRIPTS))

# The top cell reads every block's GDS.
BLOCK_GDS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/sietempmonitor.py,$(LAYOUT_SCRIPTS)))
build/gds/sietempmonitor.gds: $(BLOCK_GDS)

# The LEF abstract, written by Magic from the top cell's GDS
build/lef/sietempmonitor.lef: build/gds/sietempmonitor.gds layout/sietempmonitor_lef.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sietempmonitor_lef.tcl

lef: build/lef/sietempmonitor.lef

# CHECKS
pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv netlist gds lef model
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

# MAIN JOB
ptat: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt

# outer trim codes, recorded outside CI
# Codes 0 and 31 miss the slope rows by design, so signoff's verdict is ignored. The slope and
# nonlinearity it prints for each code are the record.
ptat-codes: venv netlist gds model
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt --at code=0,31 --out build/ptat_codes

# crossings of the specification's ranges, recorded outside CI
CROSSING_BENCHES := ptat codes core_loop settle follower_loop startup psrr
crossings: venv netlist gds model
	@status=0; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml $(CROSSING_BENCHES) \
		--corner ss_hot_low_supply,ss_hot_res_high,ff_hot_low_supply,ff_cold_high_supply,tt_res_high,tt_res_low \
		-j 4 --out build/crossings/fixed || status=1; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml $(CROSSING_BENCHES) \
		--corner ss_res_low,ff_res_high --at temp=-40,125 -j 4 --out build/crossings/sweep || status=1; \
	exit $$status

# start-up on the 1 ms ramp, and from the forced state, recorded outside CI
ramp-1ms: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) startup --corner tt,ss_cold,ff_hot \
		--at ramp=1m --out build/ramp_1ms

startup-forced: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/startup_forced.toml startup_forced \
		--corner ss_cold,tt --out build/startup_forced

# en low pulses from 50 ns to 20 us, and the off current at the 125 C crossings, recorded outside CI
PULSE_WIDTHS ?= 50n,200n,1u,5u,20u
POWERDOWN_JOBS ?= 2
enable-pulse: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/powerdown.toml powerdown_record --corner ss_cold,ff_hot \
		--at width=$(PULSE_WIDTHS) -j $(POWERDOWN_JOBS) --out build/enable_pulse

off-current-crossings: venv netlist gds model
	@status=0; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/powerdown.toml powerdown_record \
		--corner ss_hot_low_supply,ff_hot_low_supply -j $(POWERDOWN_JOBS) --out build/off_current/fixed || status=1; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/powerdown.toml powerdown_record \
		--corner ss_res_low --at temp=125 -j $(POWERDOWN_JOBS) --out build/off_current/sweep || status=1; \
	exit $$status

# 200 mismatch samples at a seed other than CI's, recorded outside CI
TRIM_SEED ?= 2
TRIM_JOBS ?= 8
trim-200: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) trim --corner ff_hot,ss_cold \
		--samples 200 --seed $(TRIM_SEED) -j $(TRIM_JOBS) --out build/trim_200

# trim yield predicted by the model from its block runs, recorded outside CI
# signoff sim exits 1 on these runs, because model_match gets no figure without the comparison.
# Its status is therefore ignored, and the script fails unless every sample printed its parameters.
TRIM_YIELD_SAMPLES ?= 40
TRIM_YIELD_SEED ?= 3
TRIM_YIELD_JOBS ?= 3
trim-yield: venv netlist gds model
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) model --corner tt,ss_cold,ff_hot \
		--at compare=0 --samples $(TRIM_YIELD_SAMPLES) --seed $(TRIM_YIELD_SEED) -j $(TRIM_YIELD_JOBS) \
		--out build/trim_yield
	$(VENV)/bin/python -m bench.trim_yield build/trim_yield --samples $(TRIM_YIELD_SAMPLES)

# ptat and the nominal trim under each of the kit's descriptions of res_high_po, recorded outside CI
# The combined models that signoff loads are the ptat and trim benches themselves. The classic
# library's fixed-width models run several times slower than the others.
DESCRIPTION_JOBS ?= 2
descriptions: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/descriptions.toml \
		ptat trim ptat_scalable trim_scalable ptat_fixed trim_fixed --corner tt,ss_cold,ff_hot \
		--samples 0 -j $(DESCRIPTION_JOBS) --out build/descriptions

# datasheet benches at the three corners, and every CI bench but trim at its rows' own corners,
# recorded outside CI
DATASHEET_JOBS ?= 2
datasheet-runs: venv netlist gds model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/datasheet.toml noise supply code_step ground \
		--corner tt,ss_cold,ff_hot -j $(DATASHEET_JOBS) --out build/datasheet/own
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/datasheet.toml \
		ptat line codes settle startup core_loop follower_loop psrr ripple step -j $(DATASHEET_JOBS) --out build/datasheet/main

# datasheet plots from their own runs, with CI's default seed for the trim samples
# Codes 0 and 31 miss the slope rows by design, so signoff's verdict on the ptat runs is ignored.
# The script still fails on any record that a run did not write.
PLOT_JOBS ?= 2
plots: venv netlist gds model
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt --at code=0,16,31 \
		-j $(PLOT_JOBS) --out build/plots/ptat
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) trim --corner tt --samples 30 \
		-j $(PLOT_JOBS) --out build/plots/trim
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) trim --corner tt --samples 0 \
		-j $(PLOT_JOBS) --out build/plots/trim_nominal
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) startup settle --corner tt \
		-j $(PLOT_JOBS) --out build/plots/transient
	$(VENV)/bin/python -m doc.plots build/plots

# the drawn macro's picture alone, which needs no run
layout-plot: venv gds
	$(VENV)/bin/python -m doc.plots build/plots layout

clean:
	rm -rf build
