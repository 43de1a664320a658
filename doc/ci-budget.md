# CI budget

CI must finish `make test` within 60 minutes on 2 cores, with the ngspice pool at 2. The count includes
the gm/ID tables, both kits and every fault's rebuild (the architecture, section CI and the two commands).
You measure it as below, so that a machine with more cores does not flatter the figure.

## Run

The figures come from one run of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone
of commit 8816748, with shared/ beside it. `.ci/run` runs `make test JOBS=$(nproc)`, and nproc under
taskset is 2. Stage times are the wall times that `make test` prints.

| stage | what it does | wall time |
|---|---|---|
| .venv/stamp | venv, pip install of numpy, scipy, jinja2, klayout, matplotlib, pytest (empty HOME, so no pip cache) | 28.2 s |
| pytest | 204 tests, one real Magic run among them | 5.5 s |
| tables-all | gm/ID tables of both kits, 10 ngspice runs a kit, 2 at once | 176.5 s |
| table-check-all | the tables against direct ngspice runs, 2 runs a kit | 10.8 s |
| build-views | netlists rebuilt under build/views/ for signoff's [[rebuilt]] | 0.2 s |
| layout | Magic device generator, klayout.db placement, rings, wiring, labels | 1.4 s |
| pass-check | ngspice at the dropout point, 5 corners, 2 runs at once | 26.9 s |
| signoff-run | lock, drc, lvs, pex (parasitics rc), rebuilt, spec (no bench yet), faults (1) | 11.3 s |
| whole `.ci/run` | the above, apt-get update and install, the pending list | 264.6 s |

The table build splits by kit as follows in the same run.

| kit | runs | last run done | CPU time a run |
|---|---|---|---|
| sky130 | 10 | 92.0 s | about 18 s, of which about 6 s is the model load |
| sg13g2 | 10 | 83.1 s | about 16 s |

The CPU time a run is the wall time of the pool times 2 cores over 10 runs. The sky130 model load was timed
alone as the wall time of an operating-point deck with two devices (6.2 s on this machine).

## What grows it

The tables depend on the kit file, its limits file and the sweep code only. A fault copy therefore never
rebuilds them, and a CI run builds them once a kit.

The benches still to come add about 230 ngspice runs a kit with faults, by the architecture's estimate. At
6 s of sky130 model load each, on 2 cores, that is about 12 minutes of model loading for sky130 alone.
