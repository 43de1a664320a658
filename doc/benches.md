# Benches of the sky130 LDO

You measure the LDO with plain ngspice decks under benches/sky130/. `prasize benches --kit sky130` writes
them from the templates in prasize/bench/templates/ and from netlist/sky130/sizes.json, so you never edit a
deck by hand. signoff runs each deck at every corner of the specification. It puts the models, the
temperature, the parameters {vdd} and {iload} and the cell netlists ahead of the deck, runs it in a folder
of its own, and then runs the deck's post script there. `prasize confirm` runs the same decks in the same
way on the schematic netlists and writes build/sky130/confirm_sky130.md. `prasize compare` runs loop.sp and
loop_fixed.sp in the same way and writes build/sky130/compare_sky130.md. With `--doc doc`, which
`make doc-pages` gives, both write the committed pages doc/confirm_sky130.md and doc/compare_sky130.md
instead.

| deck | run by | prints |
|---|---|---|
| loop.sp | signoff and `prasize confirm` | pm_deg, ugf_hz, z1_hz, ugf_ratio, z1_ratio |
| replica_loop.sp | `prasize confirm` only | phase margin and UGF of the replica loop |
| loop_fixed.sp | signoff and `prasize compare` | pm_deg, ugf_hz of ldo_fixed_rc |
| dc.sp | signoff | vout_v, iq_ua |
| load.sp | signoff | load_reg_mv |
| line.sp | signoff | line_reg_mv_per_v |
| dropout.sp | signoff | dropout_mv |
| noise.sp | signoff | vout_noise_uvrms, and noise_contributors.csv in the run folder |
| startup.sp | signoff | t_settle_us, overshoot_mv, vout_peak_v |
| startup_late.sp | signoff | vout_peak_v |
| step.sp | signoff | undershoot_mv, overshoot_mv, ctrl_swing_mv |
| psrr.sp | signoff and `prasize confirm` | psrr_100k_db |
| mc.sp | signoff, 30 mismatch samples | vout_v |

Every deck writes its vectors to files in the run folder and prints nothing itself. Its post script,
`prasize post BENCH --kit sky130`, reads the files and prints the figures as `name = number`. A missing,
empty or garbled file, a nan, or a sweep or transient that does not reach its end fails the run with a
message, and no figure is taken from it. Each post script also checks that VOUT regulates, within 5% of its
nominal 1.8 V, at the point where the bench starts. The decks other than loop.sp join SENSE to VOUT.

signoff runs every ngspice on one thread (`[spice] init` in signoff/ldo_sky130.toml). It also runs ngspice
in its hsa compatibility mode. In that mode each DC point of the block goes through gmin stepping and takes
about 0.1 s, against under a millisecond without it, so the DC sweeps use coarse steps.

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

Neither a nodeset nor a transient operating point keeps a res_xhigh_po divider off such states. With a
nodeset of VOUT and FB, 8 of 40 loop runs still gave no figure. A transient from zero regulated in all 40,
but the z1 run's 1 F cannot charge in it, and in one mismatch sample it landed on FB at -375 V (the sky130
design note, "Divider attempts"). The decks therefore search for the operating point as ngspice does by
default.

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
cannot be cut in an extracted netlist, so its phase margin is a schematic-level figure. The row
replica_pm asks for 45 degrees or more. `prasize confirm` and the crossings study measure it, and signoff's
own configuration does not run the bench yet. The deck uses ldo_cut, a variant of ldo in which A1's input
gate is a port of its own, FBA. `prasize views` writes it and ldo_ctrl_cut from the same cell templates
into netlist/sky130/cut/. Tian's probe sits between the replica tap FBR and FBA. The post script checks
that VOUT and FBR regulate, then prints pm_deg and ugf_hz. After extraction the row replica_settle, from
the step bench, holds the replica loop.

## The fixed-R_C loop bench

ldo_fixed_rc is the LDO with R_C fixed at R_C1 + R_C2. It has no M_P2 and no control loop, and every other
cell is the LDO's own. The deck loop_fixed.sp drives it as the loop deck drives the LDO, with the probe
between VOUT and SENSE, and makes the voltage and current runs of the loop deck. It has no z1 run, and it
reads neither VCTRL nor VREF_GATE, which the variant does not have. The post script checks that VOUT
regulates and prints pm_deg and ugf_hz, taken as in the loop bench. It prints no ratio, because the sizer
predicts nothing for the fixed design.

## The fixed-R_C comparison

`make compare`, or `prasize compare --kit sky130 --jobs N`, runs loop.sp on ldo and loop_fixed.sp on
ldo_fixed_rc on the schematic netlists at every corner, at VIN 2.0 and 3.6 V, and at 0, 10 uA, 100 uA,
1 mA and 2 mA. Each run has its own folder under build/compare/sky130/ and one ngspice thread. The command
writes build/sky130/compare_sky130.md and build/sky130/compare/pm_sky130.png, the phase margin against load,
and prints the tables. `make doc-pages` writes the same files under doc/. A run that fails shows as failed
with its message, and the command then exits with an error after it writes both files.

| load | least PM, variable R_C | least PM, fixed R_C |
|---|---|---|
| 0 A | 67.4 deg, sf_hot, VIN 3.6 V | 67.6 deg, sf_hot, VIN 3.6 V |
| 10 uA | 88.5 deg, fs_cold, VIN 2.0 V | 99.1 deg, ff_cold, VIN 3.6 V |
| 100 uA | 84.1 deg, fs_cold, VIN 2.0 V | 72.3 deg, ff_cold, VIN 3.6 V |
| 1 mA | 88.2 deg, fs_cold, VIN 3.6 V | 40.9 deg, sf_hot, VIN 3.6 V |
| 2 mA | 88.6 deg, fs_cold, VIN 3.6 V | 42.8 deg, sf_hot, VIN 3.6 V |

The figures come from `prasize compare --kit sky130 --jobs 2` on commit 26df664, and all 100 runs
measured. The fixed design meets fixed_pm_0ua, fixed_pm_10ua and fixed_pm_100ua, and misses fixed_pm_2ma
with 42.8 deg at sf_hot, VIN 3.6 V. At VIN 3.6 V and 1 or 2 mA its UGF rises to 5 to 8 MHz, while the
variable design keeps 88 to 90 deg and leads by up to 48.8 deg. The fixed design leads at 18 of 50
points, by up to 56.5 deg at fs_cold, VIN 2.0 V, 1 mA, and 18 points lie within 1 deg.

## The operating-point bench

The deck drives the block as the loop deck does. The block's VSS pin returns to ground through VGND, a
0 V source. After the operating point the deck writes VOUT and the current through VGND. That current is the
ground current. It counts the block's draw from VIN, the divider and the 1 uA that IBIAS takes from VIN.
The post script prints vout_v in V and iq_ua in uA.

## The load and line benches

The load deck sweeps ILOAD from 0 to 2 mA in 20 uA steps at VIN {vdd}. The post script prints load_reg_mv,
the largest minus the smallest VOUT over the sweep.

The line deck sweeps VIN in 10 mV steps from VOUT + 0.5 V, at least 2.0 V, up to 3.6 V, at the load
{iload}. For the 1.8 V block the sweep starts at 2.3 V. The post script prints line_reg_mv_per_v, the
largest minus the smallest VOUT divided by the span of VIN.

## The dropout bench

The deck sweeps VIN down from 3.6 V to the nominal VOUT in 5 mV steps at the load {iload}. The post script
finds the first point where VOUT falls more than 1% below its value at 3.6 V. It interpolates the crossing
between that point and the one before, and prints dropout_mv, VIN minus VOUT there. A sweep in which VOUT
never falls 1% fails the run. On the schematic at sf_hot a 1 mV step gives 182.302 mV and the 5 mV step
182.326 mV.

## The noise bench

The deck sweeps the output noise from 10 Hz to 100 kHz at 20 points a decade, at the load {iload}. VREF,
IBIAS and ILOAD are ideal sources and add no noise. ngspice refuses a noise input source without an AC
value, so VSUP carries AC 1. The output noise does not depend on it. The deck sets sqrnoise, so every
vector is a power density in V^2/Hz and a negative contribution keeps its sign.

The post script integrates onoise_spectrum over the band, taking the density between two points as a power
of frequency, as ngspice does for onoise_total. The integral must agree with onoise_total within 0.1%.
vout_noise_uvrms is its square root in uVrms.

The post script also sums ngspice's vectors by instance of the block's netlist. The instances must sum to
onoise_spectrum within 0.01% at every frequency. It writes the five instances with the most noise power to
noise_contributors.csv, with their uVrms and their share of the total power. Each unit of the divider is an
instance of its own.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, and `.noise` then reads low or nan. The
post script checks the total and every source of every device at every frequency. A negative or nan
density fails the run with a message that names the device. The block has no fully-on nfet_g5v0d10v5. Its
fully-on devices are the pfets M_P2 and the start-up hold's XMPS, and their noise is positive at every
corner.

## The start-up benches

The start-up deck ramps VIN from 0 to {vdd} in 10 us from t = 0, with VREF and IBIAS present from the
start, and runs to 300 us with a step of at most 20 ns. The load is a conductance of iload/1.8 V, which is
900 Ohm at 2 mA and none at 0 A. A current sink at VIN = 0 gives no meaningful operating point.

The post script takes VOUT's last point as its final value. VOUT must stay within 0.2% of it over the last
50 us, a tenth of the band, or the run fails as unsettled. t_settle_us is the time at which VOUT enters the
2% band for the last time, interpolated at the band's edge. overshoot_mv is VOUT's peak above its final
value. vout_peak_v is VOUT's highest point over the whole run, which the row startup_peak holds at
VOUT + 10%. A run that stops early, holds nan, lacks its file or never settles prints neither figure and
fails with a message that names its file.

The late-bias deck ramps VIN in the same way while VREF and IBIAS stay at 0. Both arrive at 30 us, 20 us
after the ramp ends, with a 100 ns edge, and the run lasts 200 us. The post script prints vout_peak_v, the
highest VOUT over the run. It first checks that VOUT ends within 5% of its nominal value, because a block
that never starts would also show a harmless peak.

## The step bench

The deck holds VIN at {vdd} and steps an ideal load from 0 to 2 mA, with an edge from 20 us to 21 us. It
runs to 200 us with a step of at most 10 ns, so ringing at a few MHz shows.

| figure | how it is taken |
|---|---|
| undershoot_mv | VOUT at 20 us minus the lowest VOUT after it |
| overshoot_mv | VOUT's peak after that lowest point, minus VOUT at 200 us |
| ctrl_swing_mv | the larger peak-to-peak swing of VREF_GATE and VCTRL over the last 10 us |

A control loop that rings on or oscillates shows as a large ctrl_swing_mv and fails the row
replica_settle. A settled loop swings by microvolts, so the step bench's as_printed names ctrl_swing_mv
and overshoot_mv, which signoff would otherwise take for figures without their unit's prefix.

## The supply-rejection bench

The deck drives VIN with dc {vdd} and AC 1 at the load {iload}, and sweeps from 10 Hz to 10 MHz at 20
points a decade. The post script checks that VOUT regulates, and prints psrr_100k_db, which is
-20 log10 |v(VOUT)/v(VIN)| at 100 kHz. The post script interpolates the gain in dB linearly in log
frequency, so that another sweep gives the same figure. A sweep that does not cover 100 kHz fails the run.

## The mismatch bench

The deck finds the operating point at VIN {vdd} and a 1 mA load, and the post script prints vout_v. The row
vout_mc names no load, so the deck sets the 1 mA itself. signoff runs the deck 30 times at tt, each run with
.option seed from 1 to 30 and the kit's mismatch switched on, and judges sigma/mean. The draw depends on
signoff's ngspice start-up file, which sets the hsa mode, so the same deck run without it draws other
samples. An operating point that fails leaves the deck's file empty and fails the post script, and signoff
then marks the row as not measured.

## Known answers

Each measurement is held to a stand-in whose answer is calculated by hand. The stand-ins are test
circuits under tests/cases/ and never enter a netlist of the block. The loop figures below are printed by
`make pytest` with `-s` on commit 98c9504, the others by `pytest -s` on the bench tests on commit 676554c.

| test | stand-in | by hand | bench |
|---|---|---|---|
| tests/test_loop_bench.py | loop/two_pole.spice, two poles, divider loading VOUT | UGF 31.169 kHz, PM 62.605 deg | 31.162 kHz, 62.600 deg |
| tests/test_loop_bench.py | loop/miller_lhp.spice, R_C 5 kOhm above 1/gm_pass | z1 +3.9764 MHz | +3.9764 MHz |
| tests/test_loop_bench.py | loop/miller_rhp.spice, R_C 500 Ohm below 1/gm_pass | z1 -30.629 MHz | -30.629 MHz |
| tests/test_replica_loop.py | replica/two_pole.spice | UGF 10.67 kHz, PM 63.34 deg | 10.66 kHz, 63.33 deg |
| tests/test_loop_fixed.py | loop_fixed/two_pole.spice, the loop stand-in as ldo_fixed_rc | UGF 31.169 kHz, PM 62.605 deg | 31.162 kHz, 62.600 deg |
| tests/test_regulation_benches.py | regulation/knee.spice, VIN 3.3 V, 0 and 2 mA | vout_v 1.80060 V, 1.79660 V | 1.80060 V, 1.79660 V |
| tests/test_regulation_benches.py | regulation/iq_resistor.spice, half from VIN, half from VOUT, plus IBIAS | iq_ua 2.0000 uA | 2.0000 uA |
| tests/test_regulation_benches.py | regulation/knee.spice, VIN 2.3 and 3.6 V | load_reg_mv 4.0000 mV | 4.0000 mV |
| tests/test_regulation_benches.py | regulation/knee.spice, 0 and 2 mA | line_reg_mv_per_v 2.3483 mV/V | 2.3483 mV/V |
| tests/test_regulation_benches.py | regulation/knee.spice, 2 mA | dropout_mv 172.924 mV | 172.954 mV |
| tests/test_noise_bench.py | noise/resistor.spice, 100 kOhm | 4kTR over the band, 12.874 uVrms | 12.874 uVrms |
| tests/test_noise_bench.py | noise/resistor_rc.spice, 100 kOhm with 318 pF | 3.5497 uVrms | 3.5486 uVrms |
| tests/test_startup_bench.py | startup/rc_step.spice, 1 kOhm and 10 nF, 0 A | tau ln 50 = 39.1202 us | 39.1207 us |
| tests/test_startup_bench.py | startup/rc_step.spice, 2 mA | 18.5306 us | 18.5311 us |
| tests/test_startup_bench.py | startup/second_order.spice, zeta 0.5 | overshoot 293.255 mV | 293.265 mV |
| tests/test_startup_bench.py | startup/second_order.spice, zeta 0.5 | vout_peak_v 2.09326 V | 2.09327 V |
| tests/test_startup_bench.py | startup/peak_past_limit.spice, zeta 0.589, just past 1.98 V | vout_peak_v 1.98193 V | 1.98194 V |
| tests/test_startup_bench.py | startup/late_second_order.spice | peak 2.09326 V | 2.09322 V |
| tests/test_step_bench.py | step/rc_load.spice, 50 Ohm, tau 40 us | undershoot 98.8751 mV | 98.8751 mV |
| tests/test_step_bench.py | step/second_order.spice, zeta 0.3 | undershoot 137.236 mV, overshoot 13.865 mV | 137.138 mV, 13.829 mV |
| tests/test_step_bench.py | step/rc_load.spice with sines of 3 and 1 mV, both orders | ctrl_swing_mv 6.000 mV | 5.997 mV |
| tests/test_psrr_bench.py | psrr/divider.spice, 1 kOhm over 20 Ohm | psrr_100k_db 34.1514 dB | 34.1510 dB |
| tests/test_psrr_bench.py | psrr/rc.spice, 1 Ohm with 20 nF in and 620 nF out | 38.6668 dB | 38.6670 dB |
| tests/test_mc_bench.py | mc/amplifier.spice, gain 1000, 1 kOhm out, 1 mA | vout_v 1.811778 V | 1.811778 V |

The tests also check that the loop's voltage injection alone, or the two current shares swapped, misses
the hand answer, and that z1 differs from 1/(R_C C_C). Each other known answer lies far from its
neighbours. The dropout taken at 1% of the nominal VOUT, or at 2%, gives 190.740 and 111.428 mV. Leaving
the bias current out halves iq. A second resistor 4.5% larger reads 2.2% above the first one's 4kTR answer
and is refused at the 2% bound. The dropout's linear interpolation across the 5 mV step leaves 0.03 mV on
the stand-in's knee, within its test's bound of 0.05 mV. The stand-in is solved with a reltol of 1e-7,
because at ngspice's default its VOUT lies 15 uV off the closed form at the crossing, which moves the
dropout by 0.1 mV.

Two benches are also held to a second simulation of the block. At tt, |1 + T| at 100 kHz from the loop
bench matches psrr_100k_db within 0.01 dB at 2 mA, and psrr_100k_db is 1.8 dB higher at 0 A, where the
open pass stage rejects some of the supply by itself. For the mismatch, 300 ngspice runs outside signoff,
with seeds 1 to 300 and signoff's header and start-up file, give a VOUT sigma of 7.48 mV. The kit's
threshold mismatch on the EA's pair, sinks and mirror, with the divider's resistor mismatch, gives 7.02 mV
by hand.

## Results on the schematic

signoff runs every bench on the schematic until the block has a layout. The figures come from `signoff run
signoff/ldo_sky130.toml --only spec` on commit 00e115b.

| row | limit | schematic, worst | where |
|---|---|---|---|
| pm_0ua | at least 45 deg | 72.8 deg | ss_hot, VIN 2.0 V |
| pm_10ua | at least 45 deg | 62.4 deg | ff_cold, VIN 3.6 V |
| pm_100ua | at least 45 deg | 81.4 deg | fs_cold, VIN 2.0 V |
| pm_2ma | at least 45 deg | 92.0 deg | fs_cold, VIN 2.0 V |
| iq | at most 50 uA | 35.57 uA | fs_cold, VIN 3.6 V |
| dropout | at most 200 mV | 182.3 mV | sf_hot |
| load_reg | at most 10 mV | 0.95 mV | ss_hot, VIN 2.3 V |
| line_reg | at most 5 mV/V | 0.18 mV/V | ss_hot, 0 A |
| noise | at most 100 uVrms | 79.52 uVrms | sf_hot, VIN 2.0 V |
| vout | 1.764 to 1.836 V | 1.7969 V, highest 1.8010 V | sf_hot, VIN 2.0 V, 2 mA |
| startup | at most 100 us | 58.13 us | fs_cold, VIN 2.0 V, 2 mA |
| startup_peak | at most 1.98 V | 1.8010 V | ss_hot, VIN 2.0 V, 0 A |
| startup_late_bias | at most 1.98 V | 1.8010 V | ss_hot, VIN 2.0 V, 0 A |
| replica_settle | at most 5 mV | 0.0043 mV | ss_hot, VIN 2.0 V |
| ugf_ratio | 0.6667 to 1.5 | 1.144, lowest 1.029 | ss_hot, VIN 2.0 V, 10 uA |
| z1_ratio | 0.6667 to 1.5 | 1.180, lowest 0.845 | fs_cold, VIN 3.6 V, 100 uA |
| load_reg_vin_min (stretch) | at most 10 mV | 3.98 mV | sf_hot, VIN 2.0 V |
| undershoot (stretch) | at most 150 mV | 267.5 mV, 6 of 10 outside | sf_hot, VIN 2.3 V |
| startup_overshoot (stretch) | at most 100 mV | 0 mV at every point | |
| psrr (stretch) | at least 30 dB | 13.00 dB, 20 of 20 outside | ss_hot, VIN 2.3 V, 2 mA |
| vout_mc (stretch) | sigma/mean at most 0.5% | 0.499% | tt, 30 samples |
| fixed_pm_100ua (stretch) | at least 45 deg | 9.4 deg, 10 of 10 outside | ff_cold, VIN 3.6 V |
| fixed_pm_2ma (stretch) | at least 45 deg | -18.5 deg, 5 of 10 outside | tt, VIN 3.6 V |

Every binding row holds on the schematic at every corner, VIN and load. Before the A2 model change of
commit edcf5be, ugf_ratio missed at ff_cold, VIN 3.6 V, 10 uA with 0.585, and z1_ratio at VIN 3.6 V, 10 uA
at tt, ff_cold and fs_cold with 1.66 to 4.56, where the sizer's VCTRL was 0.12 to 0.14 V low (the sky130
design note, "Design attempts").

On commit dc9c16f the supply rejection was 68.5 dB at 10 Hz at tt and fell 20 dB a decade from a few
hundred Hz, as the loop gain fell towards its UGF. At 100 kHz it is now 13.0 to 20.2 dB.

Ten windows of 30 runs from the 300 mismatch runs above give sigma/mean from 0.340% to 0.493% on commit
a994b13, where signoff's 30 samples gave 0.473%, so another seed set could miss 0.5%. On commit adb90c2
signoff's 30 samples give 0.499%, and 300 samples give 0.407% (`signoff sim signoff/ldo_sky130.toml mc
--schematic --samples 300`). Commit adb90c2 changed only CREP and RREPC, which carry no DC current, and 300
samples of the commit before it give 0.407% too. The 30 draws moved with the netlist, and the spread did
not.

The noise comes about 70% from the error amplifier and the rest from the divider. The error amplifier's
folding sinks XMS1 and XMS2 alone carry 53 to 62% of the noise power. At tt and VIN 2.0 V the output
density is 3.0 uV/rtHz at 10 Hz, 0.43 uV/rtHz at 1 kHz and 0.15 uV/rtHz at 100 kHz (the run of commit
c410c80, before the divider's unit grew by 8%).

Two stretch rows miss by far, psrr and undershoot. The sky130 design note, "Supply rejection and load step",
gives what sets each and the attempts at both. The smaller C_C of those attempts also costs the fixed-R_C
variant its margin at 100 uA and 2 mA, which the comparison page gives at every corner.

Before the soft start, VOUT followed VIN through the pass device in the start-up bench while GATE trailed
VIN by 0.5 to 1.4 V, and peaked at 1.98 to 2.19 V near the end of the ramp (commit 26df664). With it VOUT
rises with SS and never passes its final value, and the settle time grows from 26.3 to 58.1 us at worst
(the sky130 design note, "Start-up"). The EA's soft-start input adds gate area on its TAIL node, which
moves the fixed-R_C variant at 2 mA, crossing at 5 to 8 MHz, from 42.8 to 41.3 deg.
