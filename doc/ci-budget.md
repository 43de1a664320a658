# CI budget

CI must finish `make test` within 60 minutes on 2 cores, with the ngspice pool at 2. The count includes
the gm/ID tables, both kits and every fault's rebuild (the architecture, section CI and the two commands).
You measure it as below, so that a machine with more cores does not flatter the figure.

## Run

The figures come from one run of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone
of commit 58345c4, with shared/ beside it. `.ci/run` runs `make test JOBS=$(nproc)`, and nproc under
taskset is 2. Stage times are the wall times that `make test` prints. The run ended with rc 0 and
SIGNOFF OPEN.

| stage | what it does | wall time |
|---|---|---|
| .venv/stamp | venv, pip install of numpy, scipy, jinja2, klayout, matplotlib, pytest (empty HOME, so no pip cache) | 16.5 s |
| pytest | 1015 tests, with stand-in runs of every bench and one real Magic run | 21.0 s |
| tables-all | gm/ID tables of both kits with their noise points, 2 ngspice runs at once | 183.0 s |
| table-check-all | the tables against direct ngspice runs, DC and noise | 6.1 s |
| build-views | sizing, netlists, schematics and benches rebuilt under build/views/ for signoff's [[rebuilt]] | 15.1 s |
| layout | Magic device generator, klayout.db placement, rings, wiring, labels | 1.1 s |
| pass-check | ngspice at the dropout point, 5 corners, 2 runs at once | 9.1 s |
| signoff-run | lock, rebuilt, drc, lvs, pex, spec (12 benches on the schematic, 245 runs), faults (3) | 515.6 s |
| whole `.ci/run` | the above, apt-get update and install, the pending list | 770 s |

signoff's spec check took 347 s of the signoff-run stage, and its faults check 168 s. Each bench's share
below is the sum over its runs of the time from writing the deck to the end of its post script, taken from
the run folders' file times. The runs share 2 cores, so the sum is about twice the wall time.

| bench | runs | run time, sum | a run |
|---|---|---|---|
| loop | 40 | 34.8 s | 0.9 s |
| loop_fixed | 40 | 19.9 s | 0.5 s |
| dc | 20 | 10.1 s | 0.5 s |
| load | 15 | 136.6 s | 9.1 s |
| line | 10 | 126.1 s | 12.6 s |
| dropout | 5 | 166.8 s | 33.4 s |
| noise | 10 | 7.2 s | 0.7 s |
| psrr | 20 | 12.5 s | 0.6 s |
| mc | 30 | 15.4 s | 0.5 s |
| startup | 20 | 60.4 s | 3.0 s |
| startup_late | 20 | 36.9 s | 1.8 s |
| step | 15 | 49.8 s | 3.3 s |

The DC sweeps cost the most. signoff runs ngspice in its hsa compatibility mode, in which every DC point of
the block goes through gmin stepping and takes about 0.1 s. The dropout sweep therefore steps by 5 mV (the
benches note, "The dropout bench"). The faults check rebuilds the views in a copy for pass_w_half and
cc_quarter and reruns the dropout and pm_0ua rows, and the dropout row's five sweeps take most of its time.

## What grows it

The tables depend on the kit file, its limits file and the sweep code only. A fault copy therefore never
rebuilds them, and a CI run builds them once a kit. Their noise points added about 110 s on 2 cores, most
of it for SG13G2's compiled models.

Still to come are the block's extracted runs, which repeat every bench on a larger netlist, and SG13G2
beyond its tables.
