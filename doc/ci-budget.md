# CI budget

CI must finish `make test` within 60 minutes on 2 cores, with the ngspice pool at 2. The count includes
the gm/ID tables, both kits and every fault's rebuild (the architecture, section CI and the two commands).
You measure it as below, so that a machine with more cores does not flatter the figure.

## Run

The figures come from one run of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone
of commit abd3585, with shared/ beside it. `.ci/run` runs `make test JOBS=$(nproc)`, and nproc under
taskset is 2. Stage times are the wall times that `make test` prints. The run ended with rc 0 and
SIGNOFF OPEN.

| stage | what it does | wall time |
|---|---|---|
| .venv/stamp | venv, pip install of numpy, scipy, jinja2, klayout, matplotlib, pytest (empty HOME, so no pip cache) | 16.6 s |
| pytest | 769 tests, with stand-in runs of every bench and one real Magic run | 16.3 s |
| tables-all | gm/ID tables of both kits, 10 ngspice runs a kit, 2 at once | 76.0 s |
| table-check-all | the tables against direct ngspice runs, 2 runs a kit | 4.6 s |
| build-views | sizing, netlists, schematics and benches rebuilt under build/views/ for signoff's [[rebuilt]] | 14.3 s |
| layout | Magic device generator, klayout.db placement, rings, wiring, labels | 1.4 s |
| pass-check | ngspice at the dropout point, 5 corners, 2 runs at once | 12.4 s |
| signoff-run | lock, rebuilt, drc, lvs, pex, spec (9 benches on the schematic, 155 runs), faults (1) | 345.3 s |
| whole `.ci/run` | the above, apt-get update and install, the pending list | 489 s |

signoff's spec check took 340 s of the signoff-run stage. Each bench's share below is the sum over its
runs of the time from writing the deck to the end of its post script, taken from the run folders' file
times. The runs share 2 cores, so the sum is about twice the wall time.

| bench | runs | run time, sum | a run |
|---|---|---|---|
| loop | 40 | 36.1 s | 0.9 s |
| dc | 20 | 11.9 s | 0.6 s |
| load | 15 | 141.0 s | 9.4 s |
| line | 10 | 132.8 s | 13.3 s |
| dropout | 5 | 161.3 s | 32.3 s |
| noise | 10 | 8.3 s | 0.8 s |
| startup | 20 | 65.5 s | 3.3 s |
| startup_late | 20 | 43.5 s | 2.2 s |
| step | 15 | 59.7 s | 4.0 s |

The DC sweeps cost the most. signoff runs ngspice in its hsa compatibility mode, in which every DC point of
the block goes through gmin stepping and takes about 0.1 s. The dropout sweep therefore steps by 5 mV (the
benches note, "The dropout bench").

## What grows it

The tables depend on the kit file, its limits file and the sweep code only. A fault copy therefore never
rebuilds them, and a CI run builds them once a kit.

Still to come are the psrr, mc and loop_fixed benches, the two planted circuit faults, each of which
reruns its own rows, the block's extracted runs, and SG13G2 beyond its tables. The extracted runs repeat
every bench on a larger netlist.
