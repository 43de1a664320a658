# Layout

Four cells of the sky130 block are laid out: the pass device ldo_pass, the feedback divider ldo_div, the
load capacitor ldo_cload and the bias cell ldo_bias. Each is drawn by code from netlist/sky130/sizes.json
alone, so a resize or a planted fault rebuilds the layout with no hand edits. The kit's generators draw
every device, and one placement module in klayout.db places them, rings them, wires them and labels the
pins. This note tells you what the build writes, how each cell is made and what the checks found.

## Cells

The figures come from `prasize layout --kit sky130` (what `make layout` runs) and `signoff run
signoff/ldo_sky130.toml --only drc,lvs,pex` on commit 76ea8fc. Size is the cell's extent, thick-oxide marker
included. signoff's figures are its area and the wiring capacitance of its extraction.

| cell | devices drawn | size, um | area, um2 | wiring | extraction |
|---|---|---|---|---|---|
| ldo_pass | 40 fingers of pfet_g5v0d10v5, 6/0.5 um, in 2 rows of 20 | 23.30 x 20.05 | 467 | 141.1 fF | rc |
| ldo_div | 11 units of res_high_po_0p35, 0.35/42 um, 9 and 2 dummies; 1 unit of cap_mim_m3_1, 12/12 um | 28.29 x 58.72 | 1661 | 50.4 fF | c |
| ldo_cload | 55 units of cap_mim_m3_1, 30/30 um, 11 columns of 5 | 365.32 x 168.86 | 61688 | 4628 fF | c |
| ldo_bias | 10 transistors and 4 dummies, 74 resistor units in 4 chains, 8 MIM units of 25/25 um | 183.08 x 214.99 | 39359 | 887.3 fF | rc |

All four pass signoff's drc (KLayout's deck and Magic's full rules), lvs and pex. LVS matches every
device's size and every port. The dummies have every terminal on one net, and LVS drops them. So ldo_div
matches 10 devices, its 9 units and C_FF, and ldo_bias 85 devices.

## Building the layout

`make layout` runs `prasize layout --kit sky130`. Give `--cell NAME` to draw one cell, and `--sizes FILE` to
draw from another sizes.json. The build runs in three steps.

1. It reads sizes.json and takes every device's generator sizes from it, for all cells, before anything is
   drawn.
2. Magic runs layout/sky130/devices.tcl once. For each device the Tcl asks the generator's own check
   whether it would draw the size given, then draws it into a cell of its own without a guard ring.
3. klayout.db copies the device cells into each top cell, places, wires, rings and labels them, moves the
   cell's lower-left corner to the origin, and writes build/gds/sky130/CELL.gds.

The build writes every cell or none. It draws into a scratch folder under build/layout/sky130/ and moves
the finished GDS files into build/gds/sky130/ only when every cell is drawn. A failed build leaves the
files of an earlier build as they were.

| file | content |
|---|---|
| build/gds/sky130/CELL.gds | the top cell CELL and the device cells below it |
| build/layout/sky130/devices/ | each device as the generator drew it |
| build/layout/sky130/devices.log | Magic's log of the one run |

## Bad input

The build stops with a message that names the file and the key, and writes no GDS.

| input | message |
|---|---|
| a cell missing from sizes.json | `sizes.json: missing key 'cells.ldo_div'` |
| a device missing from a cell | `sizes.json: missing key 'cells.ldo_div.CFF'` |
| a device count of zero | `sizes.json: key 'cells.ldo_cload.CL.units' is 0, expected a whole number of at least 1` |
| a size the generator refuses | `sizes.json: key 'cells.ldo_cload.CL.w_um' gives the generator w 40, which it refuses (it would draw 30.0)` |
| a model with no generator in the kit file | `sizes.json: key 'cells.ldo_pass.M1.model': model '...' has no generator in the kit file` |
| a sizes.json of another kit | `sizes.json: key 'kit' is '...', expected 'sky130'` |

The generators draw whatever they are given, so the Tcl runs each generator's check first and stops on any
size that the check would change.

## The placement module

prasize/layout/place.py holds what every cell shares. A cell's own code only chooses the places.

| part | what it does |
|---|---|
| place_device, place_row | place a device cell and read its terminals back: contact columns and gate pads of a transistor, both ends of each resistor unit, the met4 of each capacitor plate |
| join_plates | join a capacitor array's top plates on a met4 bar above it and its bottom plates on one below it, or the other way round |
| dummy_drops | tie both ends of a dummy resistor unit to one net |
| join_gates | join a transistor's gate pads on met1 |
| tap_ring, nwell_ring, outer_ring | a closed tap ring with licon1, li1, mcon and met1 on every side, an n-well around an n-tap ring, and the cell's p-tap ring under the thick-oxide marker |
| Channel | one met3 track a net, with vertical wires from the terminals to their tracks |
| series_chain | join resistor units in series, neighbours by a met1 bridge at their shared end and others through a track |
| stack_down, tie_to_ring | via stacks from met4 down to met1, and a track tied to a ring |
| write_gds | the top cell written through a temporary file |

A channel cannot short two nets by construction. Tracks run horizontally on met3, one a net. Wires from
terminals below the channel run vertically on met2, and wires from terminals above it on met4, so the two
sides never meet. A wire that would touch a wire of another net on its level stops the build with a
message that names both nets.

## The cells

### ldo_pass

The generator draws the fingers in rows of equal count with shared diffusion, the row count giving the
squarest block. Each row's sources and drains are strapped on met2 strips, and the strips reach two met3
buses, VIN over the left half and VOUT over the right. The gate pads join on a met1 bar at the left, which
runs out as the GATE pin on met2. An n-tap ring on VIN sits inside the device's n-well, and a p-tap ring on
VSS outside it.

Each contact column's met1 is widened over its whole height to carry its share of the current. An inner
column carries two fingers' share, 2.01 mA x 2 / fingers. The width is that current over met1's limit at
125 C, 0.784 mA/um from the metal check's table, and at least 0.32 um, which via1 needs. At 40 fingers the
0.32 um floor holds. No column is widened past the finger pitch less 0.14 um of met1 space. The build then
writes the cell all the same and leaves the verdict to the metal check, so a cell of too few fingers is
caught by that check and by dropout, never by a failed build.

### ldo_div

One array of 11 equal units holds both chains and a dummy at each end, in the order D R1 R2 R1 R1 R2 R1 R1
R2 R1 D. R2's units sit at the floor of (k + 1/2) n / 3, n being the 9 units, which puts both chains'
centroids on the middle unit. Neighbouring units of one chain join by a met1 bridge. Units of one chain
with another's unit between them join through a track above or below the array. The dummies have both ends
on VSS. SENSE and FB leave on met3 at the left, and VSS is the p-tap ring.

The lead capacitor C_FF stands right of the array, centred on it, its units from sizes.json's
cells.ldo_div.CFF in one column when the count allows: 1 unit as 1 x 1, 2 as 1 column of 2, 4 as 2 of 2.
Its top plate is FB and its bottom plate SENSE, as in the schematic, so that the bottom plate's
capacitance to the substrate loads VOUT rather than FB. Each plate's strips join on a met4 bar, one above
the capacitor and one below, and each bar comes to its net's met3 track on a met4 wire with via3. SENSE is
always on the lower channel. With an even count of R1 units FB is there too. FB's bar then faces it, and
SENSE's bar above comes round on a met4 strap between the array and the capacitor. With an odd count FB is
on the upper channel, and the plates take the bars that face their own channels. A capacitor taller than
the array moves both channels apart. The 1 unit of 12 um makes the cell 2.3 times the 730 um2 it had
without C_FF. Besides the device, the extraction finds 17.4 fF between SENSE and FB, 4.2 fF from FB to VSS
and 10.2 fF from SENSE to VSS. With the plates the other way round FB carried 9.3 fF to VSS.

### ldo_cload

The generator draws the 55 units in 11 columns of 5 and joins each column's top plates and bottom plates on
met4 strips. Both strips of a column reach the array's top and bottom edges, so a bar straight across would
short the plates. The top plates' strips therefore run up to a met4 bar 1 um above the array, and the bottom
plates' strips down to a bar 1 um below it. The top plate is VOUT and the bottom plate VSS. The lower bar
steps down to the p-tap ring through a via stack.

### ldo_bias

The transistors sit in one row under a channel of 11 tracks. The six p-channel devices share an n-well with
an n-tap ring on VIN, and the four n-channel devices a p-tap ring on VSS. Each device is one row of fingers
with its gates contacted on top. Each row ends in a dummy finger at each side, drawn like the device next to
it, with every terminal on the row's supply. Over the channel sit the four resistor chains, each an array of its own
units wound as a serpentine, and the soft-start capacitor in 4 columns of 2 units. A chain that ends at the
far side of its array brings that end down on met4 over its own last unit. The capacitor's top plate SS
comes down on met4 left of the array, and its bottom plate VSS straight down to the channel. The ports leave
on met3 at the left, and the cell's p-tap ring is VSS.

## After extraction

The extracted cells keep the block's operating point. doc/studies/extracted_cells_op.sp runs ngspice at tt,
VIN 3.3 V and 2 mA, with the four extracted netlists of the pex run above in place of their schematics. The
table gives it beside the same deck on the schematics.

| node | schematic | extracted |
|---|---|---|
| VOUT | 1.799979 V | 1.799976 V |
| BP | 2.166271 V | 2.166238 V |
| BNC | 1.104408 V | 1.104687 V |
| BPC | 1.727079 V | 1.726819 V |
| SS | 1.302969 V | 1.303380 V |
| GATE | 1.989037 V | 1.983787 V |
| ground current | 33.973 uA | 34.024 uA |

GATE moves by 5.3 mV because the pass device's wiring resistance adds to its drop. Every other node moves by
under 0.5 mV.

## Checks of the project's own

The guard-ring check and the metal check read ldo_pass.gds after the build. DRC, LVS and extraction are
signoff's.

### Guard-ring check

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

### Metal check

`make metal-check` holds the load-current path of ldo_pass to its DC current limits at 125 C. The metal
check note (doc/metal_check.md) gives its limits, how it spreads the current and its figures.

## Not built yet

ldo_ea, ldo_comp, ldo_ctrl and the top cell ldo have no layout. signoff/pending lists them, the EA pair's
common centroid among them. The metal check covers ldo_pass alone until the top cell's path from the VIN
pin to the pass device and on to the VOUT pin exists.
