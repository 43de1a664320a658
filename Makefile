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
KITS := sky130 sg13g2

.PHONY: run test size views benches confirm compare doc-pages op-report build-views layout pass-check check-guard-ring \
	pytest signoff-run pending lock clean tables tables-all table-check table-check-all plot-tables gmid-fixture \
	noise-fixture metal-check

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q '.[test]'
	touch $@

# gm/ID tables of a kit. They read the kit file, its limits file's corners and the sweep code only,
# never the description, so a fault copy never rebuilds them.
build/gmid/%/manifest.json: prasize/kits/%.toml signoff/ldo_%.limits.toml prasize/gmid/sweep.py \
		prasize/gmid/templates/sweep.sp.j2 prasize/spice.py | $(VENV)/stamp
	$(PY) -m prasize tables --kit $* --jobs $(JOBS)

tables: build/gmid/$(KIT)/manifest.json

tables-all: $(foreach kit,$(KITS),build/gmid/$(kit)/manifest.json)

# The tables against direct ngspice runs at two points, gds between VDS rows at every corner, and lengths in
# one run against one alone.
table-check: tables
	$(PY) -m prasize table-check --kit $(KIT) --jobs $(JOBS)

table-check-all: tables-all
	@for kit in $(KITS); do $(MAKE) --no-print-directory table-check KIT=$$kit || exit 1; done

# Developers only: the committed plots and the unit tests' table, from built tables.
plot-tables: tables
	$(PY) -m prasize plot-tables --kit $(KIT)

gmid-fixture: build/gmid/sky130/manifest.json
	$(PY) -m prasize.gmid.fixture

# Developers only: the schematic noise bench at tt that the noise prediction test holds the sizer to.
noise-fixture: $(VENV)/stamp
	signoff sim signoff/ldo_sky130.toml noise --schematic --corner tt --at vdd=2.0,3.6 --at iload=1m
	$(PY) -m prasize.bench.noise_fixture

# The sizer: netlist/KIT/sizes.json and the loop predictions netlist/KIT/predictions.csv (both committed),
# and the fault and dropout predictions under build/KIT/.
size: tables
	$(PY) -m prasize size --kit $(KIT) --jobs $(JOBS)

# The committed views (netlist/KIT/, xschem/KIT/), written from netlist/KIT/sizes.json alone.
# A planted fault patches sizes.json and rebuilds these without sizing or tables.
views: $(VENV)/stamp
	$(PY) -m prasize views --kit $(KIT)

# The committed bench decks (benches/KIT/), written from netlist/KIT/sizes.json.
benches: $(VENV)/stamp
	$(PY) -m prasize benches --kit $(KIT)

# The loop, replica-loop and psrr decks on the committed netlists at every corner, against the sizer's
# predictions. It writes build/KIT/confirm_KIT.md and the Bode plots under build/KIT/confirm/, and judges no row
# of the specification.
confirm: benches
	$(PY) -m prasize confirm --kit $(KIT) --jobs $(JOBS)

# The loop decks on ldo and on ldo_fixed_rc at every corner, VIN 2.0 and 3.6 V and five loads. It writes
# build/KIT/compare_KIT.md and build/KIT/compare/pm_KIT.png and prints the tables; signoff judges the fixed_pm rows.
compare: benches
	$(PY) -m prasize compare --kit $(KIT) --jobs $(JOBS)

# Developers only: confirm and compare with --doc doc, which write the committed pages doc/confirm_KIT.md and
# doc/compare_KIT.md and their plots under doc/confirm/ and doc/compare/.
doc-pages: benches
	$(PY) -m prasize confirm --kit $(KIT) --jobs $(JOBS) --doc doc
	$(PY) -m prasize compare --kit $(KIT) --jobs $(JOBS) --doc doc

# Developers only: every device's operating point and the ground current by branch at tt and sf_hot,
# on the committed netlists; writes doc/operating_points_KIT.rst.
op-report: $(VENV)/stamp
	$(PY) -m prasize op-report --kit $(KIT) --jobs $(JOBS)

# The same views sized and rebuilt under build/views/, which signoff's [[rebuilt]] holds the committed ones to.
build-views: tables
	$(PY) -m prasize size --kit $(KIT) --jobs $(JOBS) --out build/views
	$(PY) -m prasize views --kit $(KIT) --out build/views
	$(PY) -m prasize benches --kit $(KIT) --out build/views

# Magic draws every device with the kit's generators; klayout.db places, rings, wires and labels each cell.
# The layout takes the devices from netlist/KIT/sizes.json, never from a netlist, so LVS compares two
# independent paths from the same sizes.
layout: $(VENV)/stamp
	$(PY) -m prasize layout --kit $(KIT)

# The pass device alone at the dropout point, every corner, against the sizer's prediction there
# (doc/pass_device.md). It reads build/KIT/dropout_predictions.csv, which `make size` or `make build-views` writes.
pass-check: $(VENV)/stamp
	$(PY) -m prasize pass-check --kit $(KIT) --jobs $(JOBS)

check-guard-ring: $(VENV)/stamp
	$(PY) -m prasize.layout.guard_ring_check --kit $(KIT) build/gds/$(KIT)/ldo_pass.gds

# The load current's path from the VIN pin through the pass device to the VOUT pin, every conductor and cut on
# it against the kit's DC current limits derated to 125 C.
metal-check: $(VENV)/stamp
	$(PY) -m prasize.layout.metal_check --kit $(KIT) build/gds/$(KIT)/ldo_pass.gds

pytest: $(VENV)/stamp
	$(PY) -m pytest -q

signoff-run:
	signoff run signoff/ldo_$(KIT).toml

pending:
	@echo "== signoff/pending: unmet and unbuilt items =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# The main job on the default description.
run: size views confirm compare layout metal-check pass-check

# The tests, every layout and netlist built from source, and sign-off; each stage's wall time printed.
STAGES := $(VENV)/stamp pytest tables-all table-check-all build-views layout metal-check pass-check signoff-run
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
