# CI budget

CI must finish `make test` within 60 minutes on 2 cores, with the ngspice pool at 2. The count includes
the gm/ID tables, both kits and every fault's rebuild (the architecture, section CI and the two commands).
You measure it as below, so that a machine with more cores does not flatter the figure.

## Run

The figures come from one run of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in a fresh clone
of commit 2de1799, with shared/ beside it. `.ci/run` runs `make test JOBS=$(nproc)`, and nproc under
taskset is 2. Stage times are the wall times that `make test` prints. The run ended with rc 0 and
SIGNOFF OPEN, in 980 s (16 min 20 s), well inside the 60 minutes.

| stage | what it does | wall time |
|---|---|---|
| .venv/stamp | venv, pip install of numpy, scipy, jinja2, klayout, matplotlib, pytest (empty HOME, so no pip cache) | 18.8 s |
| pytest | 1154 tests, with stand-in runs of every bench and nine real Magic runs | 73.0 s |
| tables-all | gm/ID tables of both kits with their noise points, 2 ngspice runs at once | 190.9 s |
| table-check-all | the tables against direct ngspice runs, DC, noise and gds between VDS rows | 20.3 s |
| build-views | sizing, netlists, schematics and benches rebuilt under build/views/ for signoff's [[rebuilt]] | 27.3 s |
| layout | one Magic run for every device, then klayout.db for ldo_pass, ldo_div, ldo_cload and ldo_bias | 2.1 s |
| metal-check | the pass cell's load path against the derated current limits | 0.4 s |
| pass-check | ngspice at the dropout point, 5 corners, 2 runs at once | 10.3 s |
| signoff-run | lock, rebuilt, drc, lvs and pex on four cells, spec (12 benches on the schematic, 245 runs), faults (4) | 634.8 s |
| whole `.ci/run` | the above, apt-get update and install, the pending list | 980 s |

Of the signoff-run stage, the spec check took 427 s, the faults check 207 s, drc 28 s, pex 15 s and lvs
11 s. Each bench's share below is the sum over its runs of the time from writing the deck to the end of its
post script, taken from the run folders' file times. The runs share 2 cores, so the sum is about twice the
wall time.

| bench | runs | run time, sum | a run |
|---|---|---|---|
| loop | 40 | 66.1 s | 1.7 s |
| loop_fixed | 40 | 22.5 s | 0.6 s |
| dc | 20 | 9.2 s | 0.5 s |
| load | 15 | 178.7 s | 11.9 s |
| line | 10 | 151.2 s | 15.1 s |
| dropout | 5 | 187.6 s | 37.5 s |
| noise | 10 | 7.1 s | 0.7 s |
| psrr | 20 | 16.0 s | 0.8 s |
| mc | 30 | 19.2 s | 0.6 s |
| startup | 20 | 58.9 s | 2.9 s |
| startup_late | 20 | 45.9 s | 2.3 s |
| step | 15 | 68.3 s | 4.6 s |

The DC sweeps cost the most. signoff runs ngspice in its hsa compatibility mode, in which every DC point of
the block goes through gmin stepping and takes about 0.1 s. The dropout sweep therefore steps by 5 mV (the
benches note, "The dropout bench"). The faults check rebuilds the views in a copy for pass_w_half, cc_quarter
and soft_start_removed and reruns the dropout, pm_0ua and startup_peak rows, and rebuilds the layout for
guard_ring_deleted. The dropout row's five sweeps take most of its time.

## What grows it

The tables depend on the kit file, its limits file and the sweep code only. A fault copy therefore never
rebuilds them, and a CI run builds them once a kit. Their noise points added about 110 s on 2 cores, most
of it for SG13G2's compiled models.

The layout adds little so far. The build, the metal check and signoff's drc, lvs and pex on the four
cells take about 57 s together, most of it the DRC of the 55 MIM units. Still to come are the other cells'
layouts and the block's extracted runs, which repeat every bench on a larger netlist, and SG13G2 beyond its
tables.
