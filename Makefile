PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/sietempmonitor.toml

.PHONY: all venv netlist gds picture pytest signoff test ptat ptat-codes crossings ramp-1ms startup-forced trim-200 pending clean

all: netlist gds

# PYTHON ENVIRONMENT
# The benches run their scripts as modules from the project's root, so the package is
# imported from the tree and only its dependencies are installed. klayout is there for the
# layout script, which the planted layout fault reruns with the venv first on the PATH.
$(VENV)/bin/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest klayout
	touch $@

venv: $(VENV)/bin/activate

# GENERATED NETLISTS
build/netlist/tsm_mirror.spice: netlist/tsm_mirror.py
	mkdir -p build/netlist
	$(PYTHON) netlist/tsm_mirror.py $@

netlist: build/netlist/tsm_mirror.spice

# LAYOUT
build/gds/tsm_core.gds: layout/tsm_core.py $(VENV)/bin/activate
	$(VENV)/bin/python layout/tsm_core.py

gds: build/gds/tsm_core.gds

picture: gds
	klayout -zz -r doc/tsm_core_layout.py

# CHECKS
pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv netlist gds
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

# MAIN JOB
ptat: venv netlist gds
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt

# outer trim codes, recorded outside CI
ptat-codes: venv netlist gds
	for code in 0 31; do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt --at code=$$code --out build/ptat_code$$code || exit 1; \
	done

# crossings of the specification's ranges, recorded outside CI
CROSSING_BENCHES := ptat codes core_loop settle follower_loop startup
crossings: venv netlist gds
	@status=0; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml $(CROSSING_BENCHES) \
		--corner ss_hot_low_supply,ff_hot_low_supply,ff_cold_high_supply,tt_res_high,tt_res_low \
		-j 4 --out build/crossings/fixed || status=1; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/crossings.toml $(CROSSING_BENCHES) \
		--corner ss_res_low,ff_res_high --at temp=-40,125 -j 4 --out build/crossings/sweep || status=1; \
	exit $$status

# start-up on the 1 ms ramp, and from the forced state, recorded outside CI
ramp-1ms: venv netlist gds
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) startup --corner tt,ss_cold,ff_hot \
		--at ramp=1m --out build/ramp_1ms

startup-forced: venv netlist gds
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim bench/startup_forced.toml startup_forced \
		--corner ss_cold,tt --out build/startup_forced

# 200 mismatch samples at a seed other than CI's, recorded outside CI
TRIM_SEED ?= 2
TRIM_JOBS ?= 8
trim-200: venv netlist gds
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) trim --corner ff_hot,ss_cold \
		--samples 200 --seed $(TRIM_SEED) -j $(TRIM_JOBS) --out build/trim_200

clean:
	rm -rf build
