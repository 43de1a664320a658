# CI budget

- Budget (the architecture, "CI and the two commands"): `taskset -c 0,1 make test` within 60 minutes on
  2 cores, with the ngspice pool at 2, counting tables, both kits and every fault's rebuild.
- Built so far: sky130 only; the pass device (ldo_pass); one fault (guard_ring_deleted). No gm/ID tables,
  no benches, no SG13G2 yet: this is the floor of the budget, not its measure.

## Run

- Command: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone of commit c4b97f3,
  with shared/ beside it, 2026-12-24. `.ci/run` runs `make test JOBS=$(nproc)`; nproc under taskset is 2.
- Stage times are the wall times that `make test` prints (`stage NAME: N s`).

| stage | what it does | wall time |
|---|---|---|
| .venv/stamp | venv, pip install of numpy, scipy, jinja2, klayout, pytest (empty HOME: no pip cache) | 16.8 s |
| pytest | 124 tests, one real Magic run among them | 2.8 s |
| build-views | netlists rebuilt under build/views/ for signoff's [[rebuilt]] | 0.1 s |
| layout | Magic device generator, klayout.db placement, rings, wiring, labels | 0.7 s |
| pass-check | ngspice at the dropout point, 5 corners, 2 runs at once | 12.6 s |
| signoff-run | lock, drc, lvs, pex (parasitics rc), rebuilt, spec (no bench yet), faults (1) | 6.9 s |
| whole `.ci/run` | the above, apt-get update and install, the pending list | 42.0 s |

## What grows it

- gm/ID tables: about 10 ngspice runs a kit, about 4 s of sky130 model load each (the architecture's estimate).
- Benches: about 230 ngspice runs a kit with faults (the architecture's estimate).
- SG13G2: the same stages again.
