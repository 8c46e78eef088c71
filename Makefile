# HOGARD make targets

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/hogard.toml
# Four benches at a time at most: eight at once on eight cores took up to a fifth more CPU time a bench.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: lock test unit layout pex ctrl-picture rows signoff blocks crossings vco-settling clean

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
		doc/img/lock_transient.png "Whole transistor loop after a 1 ns phase step (tt, extracted ILFD, make lock)"

# drawn ILFD and its picture; PYTHON_EXE is a Python with the klayout module
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	@mkdir -p build/gds doc/img
	$(PYTHON_EXE) layout/hogard_ilfd.py build/gds/hogard_ilfd.gds doc/img/ilfd_layout.png

# routed hogard_ctrl picture from the flow bench's last run
ctrl-picture: $(VENV)/ready
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name a Python with the klayout module"; exit 1; }
	@test -f build/flow/results/sky130hd/hogard_ctrl/base/6_final.gds || $(PYTHON) flow/run.py
	$(PYTHON_EXE) flow/picture.py build/flow/results/sky130hd/hogard_ctrl/base/6_final.gds doc/img/ctrl_layout.png

# datasheet table of every row from the last `make test`; RUN names that run in the table's heading
RUN ?= the last sign-off run in build/signoff
rows: $(VENV)/ready
	$(PYTHON) tools/datasheet_rows.py doc/rows.md "$(RUN)" \
		signoff/hogard.toml=build/signoff/hogard/spec/values.csv signoff/ilfd.toml=build/signoff/ilfd/spec/values.csv

# Magic's extraction of the drawn ILFD through signoff, its parallel fingers and long resistor chains merged for the benches
pex: layout
	signoff extract layout/pex.toml hogard_ilfd
	python3 tools/merge_devices.py build/extracted/hogard_ilfd.spice build/pex/hogard_ilfd.spice

# measurement tests
unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# whole sign-off run on every configuration; OPEN (everything failing is pending) and PASS are accepted
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

signoff: $(VENV)/ready pex
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "running signoff on $$config with $(JOBS) jobs"; \
		signoff run $$config -j $(JOBS) 2>&1 | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -E '^SIGNOFF (PASS|OPEN)' >/dev/null || \
			{ echo "$$config: verdict is not SIGNOFF PASS or SIGNOFF OPEN"; status=1; }; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.md
crossings: $(VENV)/ready
	$(PYTHON) tools/crossings.py

# the VCO's frequency over 300 ns after start-up and after a control step, outside CI
vco-settling: $(VENV)/ready
	for corner in tt ss ff; do \
		signoff sim $(CONFIG) vco_settling --corner $$corner -j 1 || exit 1; \
	done

# everything CI runs
test: unit pex signoff

clean:
	rm -rf build
