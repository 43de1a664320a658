# prasize: the two set-up commands are `make run` and `make test` (README).
# prasize runs from this tree (PYTHONPATH), so a patched copy runs its own code.

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)
KIT ?= sky130
# Runs of ngspice at once; CI sets it to the cores it has.
JOBS ?= $(shell nproc)

.PHONY: run test views layout pass-check check-guard-ring pytest signoff pending lock clean

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q '.[test]'
	touch $@

views: $(VENV)/stamp
	$(PY) -m prasize views --kit $(KIT)

# layout: Magic draws the device with the kit's generator; klayout.db places, rings, wires and labels it.
layout: views
	$(PY) -m prasize layout --kit $(KIT)

# The pass device alone at the dropout point, every corner (docs/pass_device.md).
pass-check: $(VENV)/stamp
	$(PY) -m prasize pass-check --kit $(KIT) --jobs $(JOBS)

check-guard-ring: $(VENV)/stamp
	$(PY) -m prasize.layout.guard_ring_check --kit $(KIT) build/gds/$(KIT)/ldo_pass.gds

pytest: $(VENV)/stamp
	$(PY) -m pytest -q

signoff: views layout
	signoff run signoff/ldo_$(KIT).toml

pending:
	@echo "== signoff/pending: unmet and unbuilt items =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# The main job on the default description.
run: views layout pass-check

# The tests, every layout and netlist built from source, and sign-off.
test: pytest signoff pending

# Developers only: copy the locked specification (the pending list only the first time).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
