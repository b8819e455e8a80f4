PYTHON ?= python3
VENV := build/venv
CONFIGS := $(wildcard signoff/*.toml)
MAIN_CONFIG := signoff/sietempmonitor.toml

.PHONY: all venv netlist pytest signoff test ptat ptat-codes pending clean

all: netlist

# PYTHON ENVIRONMENT
# The benches run their scripts as modules from the project's root, so the package is
# imported from the tree and only its dependencies are installed.
$(VENV)/bin/activate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest
	touch $@

venv: $(VENV)/bin/activate

# GENERATED NETLISTS
build/netlist/tsm_mirror.spice: netlist/tsm_mirror.py
	mkdir -p build/netlist
	$(PYTHON) netlist/tsm_mirror.py $@

netlist: build/netlist/tsm_mirror.spice

# CHECKS
pytest: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv netlist
	@status=0; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

# MAIN JOB
ptat: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt

# outer trim codes, recorded outside CI
ptat-codes: venv
	for code in 0 31; do \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(MAIN_CONFIG) ptat --corner tt --at code=$$code --out build/ptat_code$$code || exit 1; \
	done

clean:
	rm -rf build
