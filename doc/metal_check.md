# Load-path metal check

The load current enters the pass device at the VIN pin and leaves it at the VOUT pin. On its way it crosses
every conductor and cut of the stack twice, once down to the source diffusion and once up from the drain
diffusion. The metal check reads the built cell, follows that path shape by shape and holds each conductor
and each cut group on it to its DC current limit at 125 C. The layout build always writes the GDS, and the
check gives the verdict.

## What it reads

| input | where it comes from |
|---|---|
| the cell | build/gds/sky130/ldo_pass.gds, cell ldo_pass, read with klayout.db |
| layer numbers | the kit file's [layers] table |
| limits, their sources and temperatures | the kit file's [metal] table |
| LEF figures | the kit's technology LEF, sky130_fd_sc_hd__nom.tlef under PDK_ROOT, named by the key metal.lef |
| current | the specification's dropout load (2 mA) plus 10 uA for the divider, 2.01 mA |

The check finds the VIN and VOUT nets from the cell's own labels and from the geometry, never from the
build's figures. A label counts when it sits in the top cell on the label or pin datatype of li1, met1, met2
or met3.

## Limits

The technology LEF gives DCCURRENTDENSITY AVERAGE for mcon, met1 to met5 and the vias between them, at a
junction temperature of 90 C. It gives nothing for li1 or licon, so the project sets its own figures there,
well under those of the neighbouring layers. The check reads every LEF figure from the LEF itself, so a
LEF without the layer's line stops the check.

| layer | kind | at 90 C | at 125 C | source |
|---|---|---|---|---|
| licon1 | cut | 0.18 mA a cut | 0.0504 mA a cut | project |
| li1 | conductor | 0.4 mA/um | 0.112 mA/um | project |
| mcon | cut | 0.36 mA a cut | 0.1008 mA a cut | LEF, LAYER mcon |
| met1 | conductor | 2.8 mA/um | 0.784 mA/um | LEF, LAYER met1 |
| via | cut | 0.29 mA a cut | 0.0812 mA a cut | LEF, LAYER via |
| met2 | conductor | 2.8 mA/um | 0.784 mA/um | LEF, LAYER met2 |
| via2 | cut | 0.48 mA a cut | 0.1344 mA a cut | LEF, LAYER via2 |
| met3 | conductor | 6.8 mA/um | 1.904 mA/um | LEF, LAYER met3 |

licon is a 0.17 um square cut like mcon, so the project takes half of mcon's 0.36 mA a cut. li1 is a
0.10 um film against met1's 0.35 um, so the project scales met1's 2.8 mA/um by thickness to 0.8 mA/um and
halves it. The path uses no via3 or met4, so the table stops at met3.

## Derating to 125 C

One factor, 0.28, takes every figure from 90 C to 125 C. By Black's law the life goes as the current density
to the power -2 times exp(Ea/kT). At the same life the density at 125 C is exp(-Ea/2k x (1/363.15 K -
1/398.15 K)) times the one at 90 C. That is 0.37 for an activation energy of 0.7 eV and 0.28 for 0.9 eV.
The kit file takes the conservative end. Each entry must state 90 C, since the one factor holds from there
only.

## How the current spreads

The check shares the current equally over the gate fingers. A finger is a piece of poly over diffusion with
a VIN diffusion on one side and a VOUT diffusion on the other. An inner diffusion between two fingers carries
two fingers' share, an end diffusion one.

From each diffusion the current climbs the stack to its pin.

1. A piece of conductor passes all it receives up through its cuts to the next conductor, shared equally
   over those cuts. Cuts that lead towards the pin are used first.
2. A cut group is the cuts between one piece below and one piece above. Its figure is the current per cut.
3. A conductor piece is taken as a wire along the longer side of its bounding box. A cut's current enters or
   leaves evenly over the cut's extent, and the pin's at the label. The current through the wire at any
   cross-section is what entered on one side of it less what left on that side. The check takes the worst
   cross-section of each piece, with the piece's width there.
4. On the pin's metal the piece that holds the label takes all of it to the label.

The third rule follows the layout. A met1 column collects its current from the mcon along the whole finger
and passes it to via1 over the half of the column under its met2 strip, so the column carries at most about
half its current past any cross-section, not all of it. A li1 column under staggered licon1 and mcon
carries about one cut's share. The equal share per cut ignores the resistance of the metal between cuts. In
the current cell that resistance is small against the cuts' own.

## Running it

You run the check on the cell that `make layout` wrote.

```
make layout
make metal-check
```

`make metal-check` runs `python -m prasize.layout.metal_check --kit sky130 build/gds/sky130/ldo_pass.gds`.
Give `--cell` to check another cell. `make test` runs it right after `layout`.

The check prints one line per net and layer with the worst place on it, the worst ratio of all and then
PASS or FAIL. A line gives the current, the width or the cut count, the figure, the limit and the ratio of
figure to limit.

```
metal check: VOUT met1 at (5.030, 6.240) um: 0.05394 mA in 0.320 um, 0.1686 mA/um, limit 0.784 mA/um, ratio 0.215
metal check: VOUT via2 at (16.485, 4.885) um: 1.005 mA over 63 cuts, 0.01595 mA a cut, limit 0.1344 mA a cut, ratio 0.119
```

Code that sizes straps takes the same derated limits from `derated_limits(kit)` in prasize.layout.metal_check.

## Failures

A place over its limit prints a line that starts with `metal over limit`, naming the net, layer and place,
with the count of places over on that layer. Bad input stops the check with `metal check: error:` and the
file at fault.

| message | cause |
|---|---|
| technology LEF not found | the LEF at metal.lef is missing |
| LAYER met1 has no DCCURRENTDENSITY AVERAGE line | the LEF lacks the figure a kit entry asks for |
| unparsed DCCURRENTDENSITY line, states no Tj | the LEF's line is in a form the check does not read |
| no DC current limit for li1 | a conductor or cut on the path has no entry in the kit file |
| GDS file not found, not a readable GDS, no cell | the GDS is missing, garbled or lacks the cell |
| no VOUT label, lies on no met3 shape | a pin label is missing or floats |
| VIN and VOUT are one net | the two pins are shorted |
| no path found, no path to the VOUT pin | no finger joins the nets, or the current cannot climb to its pin |

| exit status | meaning |
|---|---|
| 0 | every ratio is at most 1 |
| 1 | a place is over its limit |
| 2 | bad input |

## The current ldo_pass

At commit b94d29e, `make layout` drew the 40 fingers of sizes.json in 2 rows of 20, with every contact
column's met1 0.32 um wide, and `make metal-check` passed with a worst ratio of 0.265 on met2. The table
gives the worst place of each layer on VOUT. VIN's worst places have the same ratios, except met2 at 0.243.

| layer | place, um | current | width or cuts | figure | ratio |
|---|---|---|---|---|---|
| licon1 | (5.030, 6.435) | 0.1005 mA | 17 cuts | 0.005912 mA a cut | 0.117 |
| li1 | (5.030, 6.170) | 0.002978 mA | 0.170 um | 0.01752 mA/um | 0.156 |
| mcon | (5.030, 6.435) | 0.1005 mA | 16 cuts | 0.006281 mA a cut | 0.062 |
| met1 | (5.030, 6.240) | 0.05394 mA | 0.320 um | 0.1686 mA/um | 0.215 |
| via | (5.030, 4.885) | 0.1005 mA | 9 cuts | 0.01117 mA a cut | 0.138 |
| met2 | (13.005, 4.885) | 0.603 mA | 2.900 um | 0.2079 mA/um | 0.265 |
| via2 | (16.485, 4.885) | 1.005 mA | 63 cuts | 0.01595 mA a cut | 0.119 |
| met3 | (16.445, 0.500) | 2.01 mA | 7.610 um | 0.2641 mA/um | 0.139 |

You can check the met2 figure by hand. A row of 20 fingers has 10 drain columns, each between two fingers,
so each carries 2.01 mA x 2 / 40 = 0.1005 mA. The VOUT bus and its via2 lie over the right half of the row,
and 6 drain columns lie left of its edge at x = 13.005 um. The strip there carries 6 x 0.1005 = 0.603 mA
in 2.90 um, which is 0.2079 mA/um and 0.265 of 0.784 mA/um.

The test that builds the cell at half the fingers, 20 in 2 rows of 10, finds a worst ratio of 0.430 on
met1, and the cell passes. The build keeps each column's met1 at 0.32 um there too, since a column's 0.201 mA
needs only 0.256 um at 0.784 mA/um. Charging a column's whole current to the generator's own 0.23 um of met1,
as the design review's case did, would give 2.01 mA x 2 / 20 / 0.23 um = 0.874 mA/um, a ratio of 1.115.
