# Pass device layout

The pass device ldo_pass is a pfet_g5v0d10v5 of many fingers inside two guard rings. The kit's generator
draws the device, and klayout.db places, rings, wires and labels it. This note tells you what `make layout`
writes and what `make check-guard-ring` checks.

## Building it

`make layout` runs `prasize layout --kit sky130`. It takes the pass device from netlist/sky130/sizes.json
(cells.ldo_pass.M1) and reads neither the sizer nor the design description. To draw from another file, give
it with `--sizes`. The build runs in two steps.

1. Magic runs layout/sky130/pass_device.tcl. The kit's generator draws the fingers without a guard ring of
   its own, in rows of equal fingers with shared diffusion. prasize picks the row count that gives the
   squarest block.
2. klayout.db reads that cell, places it in the top cell, straps source and drain on met2 and met3, joins the
   gate contacts on met1, draws both guard rings and labels the four pins on metal.

| file | content |
|---|---|
| build/gds/sky130/ldo_pass_pfet.gds | the device as the generator draws it |
| build/gds/sky130/ldo_pass.gds | the top cell ldo_pass, written through a temporary file |

At commit 898876a, `make layout` drew the 40 fingers of sizes.json in 2 rows of 20. The cell is 23.30 by
20.05 um, 467 um2.

## Metal for 2 mA

The current enters at VIN (the source) and leaves at VOUT (the drain). The build holds the metal to the
dropout row's 2 mA plus 10 uA for the divider, 2.01 mA, at no more than 1 mA per um of width. sizes.json
holds the divider as unit counts only, so the build takes the 10 uA as an allowance. The divider draws 4.4
to 5.9 uA over sky130's corners. Each net runs on three levels.

| level | carries | width at 898876a | mA per um at 2.01 mA |
|---|---|---|---|
| met3 bus, one a net, over its half of the device and out to its pin | all of it | 7.61 um | 0.264 |
| met2 strip, one a row and net | that row's share | 2.90 um | 0.347 |
| met1 column, one a contact column, 0.32 um wide where via1 lands | two fingers' share | 0.23 um | 0.437 |

The met1 column's figure is 2.01 mA x 2 / 40 / 0.23 um = 0.437 mA/um by hand, as the build prints it. The
build stops before it writes the top cell when any level is over the bound, and the message names
sizes.json and the finger count.

## Guard-ring check

`make check-guard-ring` reads build/gds/sky130/ldo_pass.gds with klayout.db and checks both rings. The
n-tap ring sits on VIN inside the device's n-well. The p-tap ring sits on VSS outside any n-well. Each ring
must be a closed tap loop around all the device diffusion, with licon1 on each side, closed li1 and met1
loops joined by mcon, and a net that carries its own label alone.

A failing ring prints a line that starts with one of these heads.

| head | meaning |
|---|---|
| guard ring missing | no tap loop of that kind around the diffusion |
| guard ring open | the tap, li1 or met1 loop has a gap |
| guard ring not tied | a side lacks licon1, mcon is missing, or the net lacks its label or carries another |
| guard ring misplaced | the n-tap ring lies outside the device's n-well, or the p-tap ring over an n-well |

signoff's planted fault guard_ring_deleted removes the rings from the layout code and expects the first
head.

| exit status | meaning |
|---|---|
| 0 | both rings pass |
| 1 | a ring fails |
| 2 | bad input: a missing or unreadable GDS, a missing cell, no device diffusion, an unknown kit or a missing layer key |
