# Benches of the sky130 LDO

You measure the LDO with plain ngspice decks under benches/sky130/. `prasize benches --kit sky130` writes
them from the templates in prasize/bench/templates/ and from netlist/sky130/sizes.json, so you never edit a
deck by hand. signoff runs each deck at every corner of the specification. It puts the models, the
temperature, the parameters {vdd} and {iload} and the cell netlists ahead of the deck, runs it in a folder
of its own, and then runs the deck's post script there. `prasize confirm` runs the same decks in the same
way on the schematic netlists and writes doc/confirm_sky130.md.

| deck | run by | prints |
|---|---|---|
| loop.sp | signoff and `prasize confirm` | pm_deg, ugf_hz, z1_hz, ugf_ratio, z1_ratio |
| replica_loop.sp | `prasize confirm` only | phase margin and UGF of the replica loop |

## The loop-gain bench

The deck drives the block as the specification describes it and cuts the loop between VOUT and SENSE.

| element | between | role |
|---|---|---|
| VSUP | VIN and ground | supply at {vdd} |
| VREF | VREF and ground | reference, 0.6 V |
| IBIAS | VIN into IBIAS | bias current, 1 uA |
| ILOAD | VOUT to ground | load at {iload} |
| VI | SENSE and VOUT | probe, voltage injection |
| II | ground into VOUT | probe, current injection |
| CZ, VZ | VOUT to ground | AC short of VOUT for the z1 run only |

The deck finds the operating point and then makes three AC runs from 1 Hz to 1 GHz at 20 points a decade.
The first injects 1 V through VI, the second 1 A through II, and the third drives VREF with CZ raised from
1e-18 F to 1 F. Each run writes its vectors to a file in the run folder. The post script,
`prasize post loop --kit sky130`, reads them and prints the figures.

### Operating point

The post script first checks that VOUT lies within 5% of its nominal 1.8 V. A run outside that band fails
with a message, and no figure is taken from it. The check is there because ngspice can settle on a state
that no circuit holds. With res_xhigh_po resistors the block's operating point landed on such states in 6
of 40 loop runs, for example VOUT at 2.81 V from VIN 2.0 V. The resistors are now res_high_po (the sky130
design note, "Known limits"), and every run regulates, but the check stays.

### Phase margin and UGF

The loop gain T comes from the two injections of Tian's probe. The voltage run gives
Tv = -v(VOUT)/v(SENSE). In the current run the injected current splits between VOUT's side and the probe,
and Ti is the ratio of those two currents. T follows from 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), which holds
with both sides of the cut loaded.

The UGF is where |T| crosses 0 dB, interpolated in log frequency, and the phase margin is 180 degrees plus
the phase of T there. A loop gain that never crosses 0 dB, crosses it more than once, rises through it, or
starts with a phase beyond 90 degrees fails the run with a message.

### The zero z1

z1 is the zero of V(VOUT)/V(GATE) with its sign. With VOUT held at AC ground the current that the pass
stage and its Miller branch push into VOUT is y21 V(GATE), with

y21 = -gm_pass + s C_gd + s C_C / (1 + s R_C C_C).

The numerator of y21 is the numerator of V(VOUT)/V(GATE), so both have the same zeros. The third AC run
drives VREF, which injects nothing at VOUT, and the post script fits y21 = i(VZ)/v(GATE) from 1 kHz to
3 MHz with two zeros and one pole. z1 is the zero of least magnitude. A zero in the right half-plane prints
as a negative frequency. A fit that leaves a relative residue above 1%, or finds a complex pair of zeros,
fails the run.

You measure y21 with VOUT shorted because the load capacitor's pole and the branch's pole both lie near z1
in V(VOUT)/V(GATE). Trial fits of that ratio, made while the bench was written on a draft of the present
netlists, moved the zero at 100 uA from 1.3 MHz to 3.2 MHz as the top of the band rose from 0.3 MHz to
3 MHz. Fits of y21 on the same runs held within 1%.

The bench does not use the frequency where the voltages across R_C and C_C are equal. That frequency is
1/(R_C C_C) by construction and cannot show the 1/gm_pass and C_gd terms.

### Ratios

ugf_ratio and z1_ratio are the sizer's prediction divided by the measured figure. The post script finds
the prediction in netlist/sky130/predictions.csv by SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_ILOAD. A
missing file, a missing or doubled key, or a garbled value fails the run. When the measured z1 lies in the
right half-plane, z1_ratio is made negative, so the row fails whatever the prediction says.

## The replica-loop bench

The replica loop is A1, the replica device M_P1 and the replica divider, with A2 and M_P2 attached. It
cannot be cut in an extracted netlist, so its phase margin is a schematic-level figure that only
`prasize confirm` measures, aimed at 45 degrees or more. The deck uses ldo_cut, a variant of ldo rendered
from the same cell templates, in which A1's input gate is a port of its own, FBA. Tian's probe sits
between the replica tap FBR and FBA. The committed netlists never hold the variant. After extraction the
row replica_settle, from the step bench, holds the replica loop.

## Known answers

Each measurement is held to a stand-in whose answer is calculated by hand. The stand-ins are test
circuits under tests/cases/ and never enter a netlist of the block. The figures below are printed by
`make pytest` with `-s` on commit 98c9504.

| test | stand-in | by hand | bench |
|---|---|---|---|
| tests/test_loop_bench.py | loop/two_pole.spice, two poles, divider loading VOUT | UGF 31.169 kHz, PM 62.605 deg | 31.162 kHz, 62.600 deg |
| tests/test_loop_bench.py | loop/miller_lhp.spice, R_C 5 kOhm above 1/gm_pass | z1 +3.9764 MHz | +3.9764 MHz |
| tests/test_loop_bench.py | loop/miller_rhp.spice, R_C 500 Ohm below 1/gm_pass | z1 -30.629 MHz | -30.629 MHz |
| tests/test_replica_loop.py | replica/two_pole.spice | UGF 10.67 kHz, PM 63.34 deg | 10.66 kHz, 63.33 deg |

The tests also check that the voltage injection alone, or the two current shares swapped, misses the hand
answer, and that z1 differs from 1/(R_C C_C).

## Results on the schematic

signoff runs the loop bench on the schematic until the block has a layout. The figures come from the
`signoff run` stage of `.ci/run` on a clean clone of commit 98c9504.

| row | limit | schematic, worst | where |
|---|---|---|---|
| pm_0ua | at least 45 deg | 60.7 deg | fs_cold, VIN 2.0 V |
| pm_10ua | at least 45 deg | 67.9 deg | fs_cold, VIN 2.0 V |
| pm_100ua | at least 45 deg | 84.4 deg | fs_cold, VIN 2.0 V |
| pm_2ma | at least 45 deg | 88.8 deg | fs_cold, VIN 3.6 V |
| ugf_ratio | 0.6667 to 1.5 | 5.21, 7 of 40 outside | ss_hot, VIN 2.0 V, 2 mA |
| z1_ratio | 0.6667 to 1.5 | 4.59, 3 of 40 outside | fs_cold, VIN 3.6 V, 10 uA |

ugf_ratio misses at VIN 2.0 V and 2 mA at every corner, 2.65 to 5.21, because the letter's p1 assumes
gm_pass R_OUT much larger than 1 while the pass device is in triode there. It also misses at VIN 3.6 V and
10 uA at ff_cold and tt, 0.57 and 0.63. z1_ratio misses at VIN 3.6 V and 10 uA at tt, ff_cold and fs_cold,
1.71 to 4.59. There the sizer's VCTRL is 0.12 to 0.14 V under the simulated one, so its R_VAR and R_C are
too low and its z1 too high. Elsewhere z1_ratio lies from 0.76 to 1.47, and within 3% at 0 A and 2 mA at
most corners. signoff/pending lists both rows with these figures.
