# gm/ID tables

prasize sizes every device from its own gm/ID tables, which it builds from ngspice sweeps of the kit's
models. The sizer reads nothing else about the devices. This note tells you what the tables hold, how you
build and read them, and how far they agree with a direct ngspice run.

## What the tables hold

Each kit has one table file per corner of its locked limits file. A file holds the kit's two thick-oxide
devices, each at the finger width that the layout uses, since the kit's model bins depend on it.

| kit | role | model | finger W | lengths |
|---|---|---|---|---|
| sky130 | hv_nmos | sky130_fd_pr__nfet_g5v0d10v5 | 6 um | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |
| sky130 | hv_pmos | sky130_fd_pr__pfet_g5v0d10v5 | 6 um | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |
| sg13g2 | hv_nmos | sg13_hv_nmos | 6 um | 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |
| sg13g2 | hv_pmos | sg13_hv_pmos | 6 um | 0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |

The kit file (prasize/kits/KIT.toml, table `[gmid]`) sets the roles, widths and lengths. The lengths run
from the kit's minimum to 8 um and include the sky130 model bin edges. The corners come from the limits
file and are never retyped.

Every device is swept on the same bias grid. All voltages are magnitudes in the device's own sense, so
for a PMOS VGS is its VSG, VDS its VSD and VSB the rise of its well above its source.

| axis | points |
|---|---|
| L | the kit's list above |
| VSB | 0, 0.3, 0.6, 1.0, 1.8 V |
| VDS | 0, 5, 10, 25, 50, 100, 150, 200, 300, 400, 600, 800 mV, 1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.2, 3.6 V |
| VGS | 0 to 3.6 V in 10 mV steps |

The fine VDS steps near 0 serve M_P2, which carries no DC current, and the pass device, which sits deep in
the ohmic region at dropout.

Each point holds these quantities, per um of W where they scale with it.

| quantity | unit | from the model |
|---|---|---|
| id | A/um | drain current, as a magnitude |
| gm, gds, gmb | S/um | the model's own small-signal conductances |
| vth, vdsat | V | threshold and saturation voltage, as magnitudes |
| cgg | F/um | intrinsic cgg plus the gate-source and gate-drain overlaps |
| cgs, cgd | F/um | intrinsic transcapacitance plus its overlap, as positive capacitances |

The lookup also derives gm/id, gm/gds and fT (gm over 2 pi cgg).

Each point of a coarser noise grid also holds the drain current's noise, from a .noise run of every
length with its drain, gate and bulk on ideal sources.

| quantity | unit | from the run |
|---|---|---|
| thermal_noise | A^2/Hz/um | the device's density at 1 MHz less its flicker source there, so every white source |
| flicker_noise | A^2/Hz/um | the flicker source at 1 Hz |
| flicker_exponent | 1 | the flicker source's fall from 1 Hz to 1 MHz, as the exponent of 1/f |

The exponent is stored because neither kit's flicker falls as 1/f. sky130's g5v0d10v5 devices fall as
1/f^0.88 to 1/f^0.89, and SG13G2's hv_pmos as 1/f^1.15. A 1/f law would read sky130's density at 1 kHz half
of what the model gives. `noise_density(frequency_hz, ...)` returns the white part plus the flicker at that
frequency.

| axis | noise grid |
|---|---|
| L, VSB | as the DC grid |
| VDS | 0.05, 0.1, 0.2, 0.3, 0.4, 0.6 V, 1.0, 1.5, 2.2, 3.6 V |
| VGS | 0.2 to 2.0 V in 50 mV steps, then 2.1 to 3.6 V in 100 mV steps |

Every noise grid point is also a point of the DC grid. A lookup divides the stored density by gm (thermal)
or gm squared (flicker) at the grid points, interpolates the logarithm of that ratio, and multiplies by gm
from the fine DC grid. The density's own logarithm read 4% low midway between two VGS points in moderate
inversion, and the ratios stay smooth there. A noise lookup off the noise grid, such as VDS below 0.05 V,
is an error.

A table file built before the noise quantities still serves every other quantity. A reader that asks it
for a noise quantity stops with a message that names the file and the quantity.

## Building the tables

You build one kit's tables with `make tables KIT=sky130`, or both kits' with `make tables-all`. The target
depends on the kit file, the kit's limits file and the sweep code, never on the design description. A fault
copy that patches the description therefore does not rebuild them.

`prasize tables --kit KIT` writes one deck per device and corner, each in its own folder under
build/gmid/KIT/runs/, and runs them in batch ngspice with one thread each. The pool runs at most `--jobs`
decks at once, by default as many as the machine has cores. Each deck instantiates every length side by
side, runs the noise grid first and then sweeps VGS at each VSB and VDS, so one model load serves every
length and both grids. Every finished run prints a progress line.

The noise runs cost most with SG13G2's compiled models, about 7 ms a point for ten lengths against 1.4 ms
for sky130. Both kits' tables took 197 s on two cores (`taskset -c 4,5`, `--jobs 2`), against 87 s without
the noise grid on two other cores of the same machine at the same time.

| file | content |
|---|---|
| build/gmid/KIT/CORNER.npz | both devices at one corner, single precision |
| build/gmid/KIT/manifest.json | the corners and devices of the last build that finished |
| build/gmid/KIT/runs/ROLE-CORNER/ | the deck, its .spiceinit and ngspice.log |

A build removes the manifest first and writes it last. Each table file is written to a temporary name
and then renamed. A build that stops half way therefore leaves no file that a reader accepts. A run that
fails, or that prints no data, stops the build with the path of its log, and no table is written.

## Reading the tables

```python
from prasize.kits import load_kit
from prasize.gmid.table import load_tables

tables = load_tables(load_kit("sky130"))
nmos = tables.get("hv_nmos", "tt")
vgs = nmos.vgs_at_gm_id(12, l_um=1.0, vds_v=0.5, vsb_v=0.3)
current_per_um = nmos.value("id", l_um=1.0, vgs_v=vgs, vds_v=0.5, vsb_v=0.3)
pmos = tables.get("hv_pmos", "ff_cold")
r_var_ohm = 1 / (pmos.conductance_at_zero_vds(l_um=0.5, vgs_v=1.8) * 20)
corner, vth = tables.worst("hv_pmos", "vth", "greatest", l_um=1.0, vgs_v=1.2, vds_v=1.0)
```

Lookups interpolate linearly between grid points on every axis, except gds along VDS. A point off the grid
is an error that names the axis and the value. A lookup by gm/id searches the curve above its peak only,
where gm/id falls as VGS rises, and refuses VDS 0, where no current flows. `worst` picks the corner with the
least or greatest value and, on a tie, the first corner of the limits file.

gds falls steeply with VDS just above vdsat, by a decade or more between two VDS rows. A straight line
between the rows reads it high, by up to 14% at the check points below and up to 1.85 times the model's
value at the EA's top source (L 8 um, VSD 0.26 V). A gds lookup therefore reads the rows around the point,
each linear in L, VSB and VGS, and passes a monotone cubic (PCHIP) through their logarithms along VDS. At a
VDS row it returns the stored value. The slope of id along VDS would not serve instead, because it parts
from the model's gds by the series resistance in sky130 and reads as little as a quarter of it near 3.4 V
in SG13G2.

`conductance_at_zero_vds` takes its value from the drain current at VDS 0, 5 and 10 mV (a three-point
derivative), not from gds. sky130's device subcircuits add source and drain sheet resistance outside
the BSIM4 core, about 36 Ohm a side for a 6 um pfet_g5v0d10v5 finger and 11 Ohm for the nfet. The model's
gds leaves it out, and at M_P2's point it reads the channel resistance 3% low. The drain current holds
it, so the conductance from the current is the one that the circuit sees.

## Agreement with direct ngspice runs

`make table-check-all` holds each kit's tables to direct ngspice runs at the first corner of the limits file
(tt). A saturated hv_nmos finger at L 1 um, VGS 1.105 V (between two grid points), VDS 1 V and VSB 0.3 V
gives id from its operating point. It gives gm, gds and gmb from central differences of the terminal
current, with steps of 5 mV on the gate, 10 mV on the drain and 20 mV on the bulk either side. It gives cgg
and cgd from the gate's AC current at 1 MHz. An hv_pmos finger at L 0.5 um, VGS 1.805 V, VDS 0 and VSB 0
stands for M_P2, and its conductance comes from a 1 mV step either side of VDS 0. A figure that misses the
direct run by more than 2% fails the check.

The check also runs .noise on an hv_nmos finger at L 4 um, VGS 0.925 V, VDS 0.5 V and VSB 0, the bias of a
folding sink, off the noise grid in VGS and VDS. The density at 10 MHz stands for the white part, where
flicker is under 1% of it. Flicker at 1 Hz is the density there less the white part, and its exponent comes
from the same difference at 1 Hz and 1 kHz.

The check then holds gds between VDS rows to a direct operating point, at every corner and for both
devices. Each device sits at L 1 um and VSB 0, at the VGS grid point nearest gm/id 10 /V at VDS 1 V. One
deck per device and corner holds a finger at the middle of every VDS interval whose lower row lies at least
0.1 V above vdsat, so from the 0.3 to 0.4 V interval up in both kits. It reads the model's gds of each
finger. A point that misses the direct run by more than 5% fails the check.

| kit | points | worst ratio | at |
|---|---|---|---|
| sky130 | 110 | 1.0058 | hv_nmos, tt, VDS 0.5 V |
| sg13g2 | 110 | 0.9859 | hv_pmos, ss_hot, VDS 3.4 V |

The same check sweeps L 1 um alone in a separate run and compares it with the table's sweep at VSB 0.3 V
and VDS 1 V. The greatest relative difference must stay under 1e-4.

The figures below are the ratios of table to direct run from `prasize table-check --kit sky130` and
`prasize table-check --kit sg13g2`, on the tables that `prasize tables` built in this tree.

| figure | sky130 | sg13g2 |
|---|---|---|
| id | 1.0005 | 1.0002 |
| gm | 1.0019 | 1.0035 |
| gds | 1.0025 | 0.9982 |
| gmb | 1.0018 | 1.0054 |
| cgg | 1.0009 | 0.9877 |
| cgd | 1.0000 | 1.0000 |
| vth | 1.0000 | 1.0000 |
| vdsat | 1.0000 | 1.0000 |
| M_P2 conductance | 1.0001 | 1.0003 |
| thermal_noise | 0.9845 | 0.9942 |
| flicker_noise | 0.9935 | 0.9901 |
| flicker_exponent | 1.0000 | 1.0000 |
| one length alone, greatest relative difference | 5.8e-8 | 5.8e-8 |

Sweeping every length in one run gives the same figures as a run of one length, to the single precision
of the stored table, for the noise quantities as well. The white part reads 1.5% low in sky130, of which
0.6% is the flicker left in the direct run's density at 10 MHz.

gds keeps three known errors that the check leaves out. Between the VSB rows 0 and 0.3 V it is still linear,
and it falls steeply with VSB too. A sky130 hv_nmos finger at L 1 um, VGS 0.95 V and VDS 0.6 V at ff_cold
reads 1.43 times the model's gds at VSB 0.15 V, near where the EA's NMOS cascode sits. In the interval from
0.2 to 0.3 V, which starts within 0.1 V of vdsat at gm/id 10 /V, the cubic reads up to 5% high in sky130 and
up to 20% high for SG13G2's hv_pmos at L 4 um. That device's gds also has a minimum between the rows at 2.2
and 2.7 V, which no interpolation through the rows can see, and reads 6% high there.

gm, gds and gmb are the model's intrinsic values. Where the series resistance matters they differ slightly
from the terminal derivatives, by at most 0.6% at the check points. SG13G2's PSP model reports no gate-bulk
overlap capacitance, so its cgg reads 1.2% under the gate's AC current at the check point.

## Plots

`make plot-tables KIT=sky130` draws gm/id against id/W, and gm/gds against gm/id, at every length for
each device at tt, VDS 1 V and VSB 0. The plots are generated and committed.

| kit | hv_nmos | hv_pmos |
|---|---|---|
| sky130 | [sky130_hv_nmos.png](gmid/sky130_hv_nmos.png) | [sky130_hv_pmos.png](gmid/sky130_hv_pmos.png) |
| sg13g2 | [sg13g2_hv_nmos.png](gmid/sg13g2_hv_nmos.png) | [sg13g2_hv_pmos.png](gmid/sg13g2_hv_pmos.png) |

## Unit-test table

tests/fixtures/gmid_sky130_tt.npz is a cut of build/gmid/sky130/tt.npz (L 0.5 and 1 um, VSB 0 and 0.3 V,
five VDS points, VGS up to 2 V, and the noise grid at VDS 0.05 and 1 V). `make gmid-fixture` writes it with `python -m prasize.gmid.fixture`, and
the file says so.
