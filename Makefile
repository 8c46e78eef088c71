# HOGARD make targets

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hogard.toml
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: lock test unit signoff blocks crossings vco-settling clean

$(VENV)/ready: requirements.txt
	@echo "setting up the Python environment in $(VENV)"
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# whole closed transistor loop at tt, its figures and the lock-transient plot
lock: $(VENV)/ready
	HOGARD_LOOP=whole signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) tools/plot_lock.py build/signoff/hogard.sim.loop/spec/loop/tt/whole/wave.txt 1.8 \
		doc/img/lock_transient.png "Whole transistor loop after a 1 ns phase step (tt, schematic, make lock)"

# measurement tests
unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# whole sign-off run; OPEN (everything failing is pending) and PASS are accepted
signoff: $(VENV)/ready
	@mkdir -p build
	@echo "running signoff on $(CONFIG) with $(JOBS) jobs"
	signoff run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -E '^SIGNOFF (PASS|OPEN)' >/dev/null || \
		{ echo "verdict is not SIGNOFF PASS or SIGNOFF OPEN"; exit 1; }

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: $(VENV)/ready
	$(PYTHON) tools/crossings.py

# the VCO's frequency over 300 ns after start-up and after a control step, outside CI
vco-settling: $(VENV)/ready
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) vco_settling --corner $$corner -j 1 || exit 1; \
	done

# everything CI runs
test: unit signoff

clean:
	rm -rf build
