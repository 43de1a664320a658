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

.PHONY: run test views build-views layout pass-check check-guard-ring pytest signoff-run pending lock clean

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q '.[test]'
	touch $@

# The committed views (netlist/KIT/), written from the description.
views: $(VENV)/stamp
	$(PY) -m prasize views --kit $(KIT)

# The same views rebuilt under build/views/, which signoff's [[rebuilt]] holds the committed ones to.
build-views: $(VENV)/stamp
	$(PY) -m prasize views --kit $(KIT) --out build/views

# Magic draws the device with the kit's generator; klayout.db places, rings, wires and labels it.
# The layout reads the description, never the committed netlist, so LVS compares two independent paths.
layout: $(VENV)/stamp
	$(PY) -m prasize layout --kit $(KIT)

# The pass device alone at the dropout point, every corner (docs/pass_device.md).
pass-check: $(VENV)/stamp
	$(PY) -m prasize pass-check --kit $(KIT) --jobs $(JOBS)

check-guard-ring: $(VENV)/stamp
	$(PY) -m prasize.layout.guard_ring_check --kit $(KIT) build/gds/$(KIT)/ldo_pass.gds

pytest: $(VENV)/stamp
	$(PY) -m pytest -q

signoff-run:
	signoff run signoff/ldo_$(KIT).toml

pending:
	@echo "== signoff/pending: unmet and unbuilt items =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# The main job on the default description.
run: views layout pass-check

# The tests, every layout and netlist built from source, and sign-off; each stage's wall time printed.
STAGES := $(VENV)/stamp pytest build-views layout pass-check signoff-run
test:
	@set -e; for s in $(STAGES); do \
	    t0=$$(date +%s.%N); $(MAKE) --no-print-directory $$s; t1=$$(date +%s.%N); \
	    awk -v s=$$s -v a=$$t0 -v b=$$t1 'BEGIN { printf "stage %s: %.1f s\n", s, b - a }'; \
	done
	@$(MAKE) --no-print-directory pending

# Developers only: copy the locked specification (the pending list only the first time).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
