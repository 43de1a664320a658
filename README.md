# prasize

prasize sizes an internally compensated LDO with variable Miller series resistance, after the letter
"LDO compensation with variable Miller series resistance" (J. Hinojo, C. Luján-Martínez, A. Torralba), and
draws the LDO it sizes: sky130 first, SG13G2 later. The regulator feeds an always-on wake-up receiver, so
output noise and quiescent current are first-class figures.

From one design description (designs/ldo.toml) and a kit file (prasize/kits/KIT.toml) it sizes every device
from gm/ID tables, writes the sizes to netlist/KIT/sizes.json, and from that file alone writes SPICE netlists
and xschem schematics (Jinja2) and layouts (Magic device generators placed and wired with klayout.db). It
checks them in batch ngspice.

Built so far: the gm/ID tables of both kits (doc/gmid_tables.md), the sky130 sizing and every cell's netlist
and schematic (doc/design_sky130.rst), the benches of every binding row with their known answers
(doc/benches.md), and four cells (ldo_pass, ldo_div, ldo_cload and ldo_bias) through layout, DRC, LVS and
extraction (doc/layout.md). signoff runs the benches on the schematic until the block has a layout. The review table, doc/design_review.rst, gives every
finding of the design reviews with its cover and present result. Every other item is listed in
signoff/pending.

## The two commands

On a fresh machine, from the project's root:

- `make run`: the main job on the default description. Installs prasize and its Python packages into .venv,
  builds the sky130 gm/ID tables, sizes the LDO (netlist/sky130/sizes.json, the loop predictions
  netlist/sky130/predictions.csv, and the fault and dropout predictions under build/sky130/), writes the
  netlists and schematics, and writes the bench decks. It then runs the loop, replica-loop and psrr decks on
  the netlists in ngspice at every corner and holds them to the predictions (build/sky130/confirm_sky130.md). It
  runs the loop decks on the design and on its fixed-R_C variant and prints the comparison
  (build/sky130/compare_sky130.md). Last, it draws the laid-out cells into build/gds/ and checks the pass device
  at the dropout point in ngspice at every corner of the specification. The committed copies of both pages
  under doc/ come from `make doc-pages` (developers only), which runs the same two commands with `--doc doc`.
- `make test`: the tests. Installs as above, runs pytest, builds both kits' gm/ID tables and holds them to
  direct ngspice runs, sizes the design afresh and builds every netlist, schematic and layout from source,
  runs the metal check on the pass device's load path and the pass-device check, runs
  `signoff run signoff/ldo_sky130.toml` (every bench at every corner),
  and prints signoff/pending. Each
  stage prints its wall time.

`.ci/run` installs the Debian packages the tests use and runs `make test`.

## Sign-off

`signoff` is a tool this project needs: the machine's tested sign-off command. It judges DRC, LVS,
extraction, the specification's rows over corners, and the planted faults. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means every failing item is on signoff/pending, the list of unmet and unbuilt items.

The specification is signoff/ldo_sky130.limits.toml and signoff/ldo_sg13g2.limits.toml, copied unchanged
from the project's lock with `make lock` (developers only).

## Tools used from the machine

- ngspice: every simulation and the gm/ID sweeps (batch, one thread a run).
- Magic: the kit's device generators, and signoff's extraction.
- netgen: signoff's LVS.
- KLayout: the `klayout` Python module (klayout.db) places, rings, wires and reads layouts; signoff's DRC deck.
- xschem: the schematics; the tests netlist each one and hold it to the templated SPICE.
- Process kits sky130A and ihp-sg13g2 under PDK_ROOT (/opt/pdk), with ihp-sg13g2's compiled PSP models.

## Layout of the repository

- prasize/: the package (cli.py, kits/, gmid/, design/, views/, bench/, layout/). templates.py renders the
  Jinja2 templates and writes every file whole, and sizes.py reads netlist/KIT/sizes.json. In design/,
  size.py holds the sizing steps and budgets, report.py the sizer's tables and files, and command.py
  `prasize size`.
- designs/ldo.toml: the design description.
- netlist/KIT/: sizes.json, the loop predictions and the netlists, and under cut/ the two variants of the replica-loop bench (committed, marked generated).
- xschem/KIT/: schematics and symbols with the kit's device symbols (committed, marked generated).
- benches/KIT/: bench decks (committed, marked generated). signoff runs every deck but replica_loop.sp, and
  `prasize confirm` runs loop.sp, replica_loop.sp and psrr.sp.
- layout/KIT/: Magic Tcl that draws every device of the laid-out cells with the kit's generators.
- signoff/: sign-off configurations, the locked limits, pending.
- tests/: test_*.py; cases/ (inputs the project writes), fixtures/ (files from elsewhere), faults/ (patches).
- doc/: design notes (the sky130 design and its sizing, gm/ID tables, pass device, the layout and its metal check, CI budget,
  second-review studies), the benches and how they measure (benches.md), and the loop confirmation and the
  fixed-R_C comparison that `make doc-pages` writes (confirm_sky130.md, compare_sky130.md).
- doc/design_review.rst: the review table, with every finding of the design review, its severity, its fix
  and what covers it.
