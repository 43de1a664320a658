# Crossing corners of the sky130 LDO

The specification holds the LDO to five corners. They pair the slow transistors with heat and high
passives, and the fast ones with cold and low passives, which are the extremes that the sizer designs
against. The ranges also allow the crossings, such as slow transistors in the cold or fast ones in the heat
at the lowest VIN, and passives that move against the transistors. This study runs the block's benches
once at each crossing, on the schematic, outside CI. It changes no design, row or limit.

## The corners

A sky130 corner takes a process corner, a temperature of -40 or 125 C, and res and cap together at low
or high. For each of ss, ff, sf and fs that gives four combinations of temperature and passives. The
specification holds one of the four for each process, so the study adds the other three, twelve corners in
all. tt has typical passives and lies inside the ranges, so it has no crossing.

| corner | process | temperature | res and cap | what it crosses |
|---|---|---|---|---|
| ss_cold_high | ss | -40 C | high | slow and cold |
| ss_cold_low | ss | -40 C | low | slow and cold, passives low |
| ss_hot_low | ss | 125 C | low | passives low against slow transistors |
| ff_hot_low | ff | 125 C | low | fast and hot |
| ff_hot_high | ff | 125 C | high | fast and hot, passives high |
| ff_cold_high | ff | -40 C | high | passives high against fast transistors |
| sf_cold_low | sf | -40 C | low | sf in the cold |
| sf_cold_high | sf | -40 C | high | sf in the cold, passives high |
| sf_hot_low | sf | 125 C | low | sf with passives low |
| fs_hot_high | fs | 125 C | high | fs in the heat, passives high |
| fs_hot_low | fs | 125 C | low | fs in the heat |
| fs_cold_high | fs | -40 C | high | fs with passives high |

Each bench runs at the VIN values of its rows, which for the stability, VOUT, ground current, noise and
start-up rows are 2.0 and 3.6 V. The mismatch row runs at tt only and is left out.

## How you run it

doc/studies/crossings_sky130.toml includes the locked limits file and adds the twelve corners. Its cells,
benches and `[spice] init` are those of signoff/ldo_sky130.toml, except for the loop bench's post script.
The sizer predicts nothing at these corners, so `prasize post loop` stops with "no prediction at corner
ss_cold_high" and prints no figure. The study's doc/studies/crossings_loop_post.py takes the same
measurement and prints pm_deg, ugf_hz and z1_hz without the two ratios.

You run one bench at a time at all twelve corners from the repository root, for example

```
taskset -c 4,5,6 signoff sim doc/studies/crossings_sky130.toml loop --schematic -j 3 \
    --corner ss_cold_high,ss_cold_low,ss_hot_low,ff_hot_low,ff_hot_high,ff_cold_high,sf_cold_low,sf_cold_high,sf_hot_low,fs_hot_high,fs_hot_low,fs_cold_high \
    --out build/crossings/loop
```

The study ran dc, loop, dropout, startup_late, noise, startup, load, line, step and psrr in this way on
the netlists of commit da4b6e5, and later benches again after each change below. Commit edcf5be leaves those netlists and benches unchanged. Each bench took
under three minutes on three cores. The same configuration run at the five corners of the specification
gives the figures of the benches note for dc, loop, dropout, startup_late and noise.

doc/studies/crossings_op.py reruns the operating point of a loop run folder and prints what sets R_C there.

```
.venv/bin/python doc/studies/crossings_op.py build/crossings/loop/spec/loop/fs_hot_low_iload_0_vdd_2.0
```

## Results

Every row of the specification holds at every crossing except pm_0ua at fs_hot_low, 0 A and VIN 2.0 V.
There the bench fails its z1 fit and reports no figure, and the loop gain of the same run gives 44.2 deg.
The table compares the worst figure at the crossings with the worst at the five corners of the
specification.

| row | limit | worst at the crossings | where | worst at the five corners |
|---|---|---|---|---|
| pm_0ua | at least 45 deg | 44.2 deg, not measured by the bench | fs_hot_low, VIN 2.0 V | 60.6 deg |
| pm_10ua | at least 45 deg | 62.4 deg | fs_hot_low, VIN 3.6 V | 67.4 deg |
| pm_100ua | at least 45 deg | 49.6 deg | sf_cold_high, VIN 3.6 V | 84.2 deg |
| pm_2ma | at least 45 deg | 88.4 deg | fs_hot_low, VIN 3.6 V | 88.6 deg |
| iq | at most 50 uA | 35.51 uA | ss_cold_low, VIN 3.6 V | 35.36 uA |
| vout | 1.764 to 1.836 V | 1.7949 V, highest 1.8026 V | sf_hot_low, VIN 2.0 V, 2 mA | 1.7969 V, highest 1.8010 V |
| dropout | at most 200 mV | 183.2 mV | sf_hot_low | 182.3 mV |
| noise | at most 100 uVrms | 79.78 uVrms | ss_hot_low, VIN 2.0 V | 77.38 uVrms |
| startup_late_bias | at most 1.98 V | 1.8232 V | fs_hot_low, 0 A, VIN 2.0 and 3.6 V | 1.8059 V |
| startup | at most 100 us | 25.8 us | ff_hot_high, VIN 3.6 V, 0 A | 26.2 us |
| load_reg | at most 10 mV | 2.81 mV | ss_hot_low, VIN 2.3 V | 0.95 mV |
| line_reg | at most 5 mV/V | 0.47 mV/V | sf_hot_low, 0 A | 0.18 mV/V |
| replica_settle | at most 5 mV | 0.0020 mV | ss_hot_low, VIN 2.0 V | 0.0014 mV |
| load_reg_vin_min (stretch) | at most 10 mV | 7.60 mV | sf_hot_low, VIN 2.0 V | 3.98 mV |
| undershoot (stretch) | at most 150 mV | 349 mV, 24 of 24 outside | ff_hot_high, VIN 2.3 V | 358 mV |
| startup_overshoot (stretch) | at most 100 mV | 444 mV, 32 of 48 outside | fs_hot_high, VIN 3.6 V, 0 A | 393 mV |
| psrr (stretch) | at least 30 dB | 4.8 dB, 48 of 48 outside | fs_hot_low, VIN 2.3 V, 0 A | 5.7 dB |

ugf_ratio and z1_ratio are not measured, because predictions.csv holds only the five corners. The
figures at the five corners for dc, loop, dropout, startup_late and noise come from this configuration on
the same netlists. Those for startup, load, line and step come from the benches note, on commit 855fcee, and
that for psrr from its run on commit a994b13.
The three stretch rows that miss here miss at the five corners too, for the reasons that the benches note
gives.

### Phase margin

The margin of the regulation loop, in degrees. pm_0ua, pm_10ua, pm_100ua and pm_2ma each ask for at least
45 deg.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 10 uA, VIN 2.0 V | 10 uA, VIN 3.6 V | 100 uA, VIN 2.0 V | 100 uA, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 81.3 | 80.9 | 73.7 | 95.1 | 85.3 | 54.3 | 90.4 | 90.5 |
| ss_cold_low | 56.1 | 79.8 | 65.9 | 101.2 | 84.0 | 91.1 | 90.0 | 88.8 |
| ss_hot_low | 51.3 | 64.0 | 67.1 | 71.5 | 85.0 | 84.4 | 95.2 | 88.5 |
| ff_hot_low | 45.9 | 55.7 | 64.3 | 63.5 | 84.5 | 83.9 | 91.1 | 88.5 |
| ff_hot_high | 66.4 | 67.7 | 77.5 | 95.4 | 85.9 | 86.1 | 90.6 | 90.0 |
| ff_cold_high | 81.1 | 80.6 | 95.6 | 91.7 | 89.0 | 120.0 | 90.2 | 90.5 |
| sf_cold_low | 78.1 | 79.6 | 74.8 | 100.4 | 84.3 | 91.6 | 90.1 | 88.9 |
| sf_cold_high | 81.3 | 80.8 | 99.7 | 93.8 | 85.9 | 49.6 | 90.6 | 90.6 |
| sf_hot_low | 56.1 | 63.8 | 68.1 | 70.9 | 85.0 | 84.4 | 96.5 | 88.6 |
| fs_hot_high | 62.9 | 67.6 | 69.0 | 84.5 | 85.6 | 85.4 | 90.6 | 89.9 |
| fs_hot_low | 44.2, not measured | 49.3 | 64.4 | 62.4 | 84.5 | 83.8 | 91.1 | 88.4 |
| fs_cold_high | 81.3 | 80.8 | 101.2 | 93.0 | 86.4 | 106.6 | 90.2 | 90.4 |

### Output voltage and ground current

VOUT in V, against the row vout of 1.764 to 1.836 V. Every point regulates.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|
| ss_cold_high | 1.8003 | 1.8001 | 1.7996 | 1.8000 |
| ss_cold_low | 1.8007 | 1.8002 | 1.7992 | 1.8000 |
| ss_hot_low | 1.8026 | 1.8015 | 1.7951 | 1.7998 |
| ff_hot_low | 1.8022 | 1.8015 | 1.7979 | 1.8000 |
| ff_hot_high | 1.8010 | 1.8010 | 1.7992 | 1.8000 |
| ff_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |
| sf_cold_low | 1.8007 | 1.8002 | 1.7991 | 1.8000 |
| sf_cold_high | 1.8003 | 1.8001 | 1.7995 | 1.8000 |
| sf_hot_low | 1.8025 | 1.8013 | 1.7949 | 1.7999 |
| fs_hot_high | 1.8013 | 1.8015 | 1.7992 | 1.8000 |
| fs_hot_low | 1.8025 | 1.8019 | 1.7978 | 1.7999 |
| fs_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |

Ground current at zero load in uA, against the row iq of at most 50 uA.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V |
|---|---|---|
| ss_cold_high | 33.33 | 34.27 |
| ss_cold_low | 34.24 | 35.51 |
| ss_hot_low | 33.40 | 34.40 |
| ff_hot_low | 33.48 | 34.33 |
| ff_hot_high | 33.03 | 33.58 |
| ff_cold_high | 33.41 | 34.02 |
| sf_cold_low | 34.31 | 35.37 |
| sf_cold_high | 33.36 | 34.14 |
| sf_hot_low | 33.45 | 34.37 |
| fs_hot_high | 33.04 | 33.62 |
| fs_hot_low | 33.44 | 34.34 |
| fs_cold_high | 33.48 | 34.12 |

### Dropout

VIN - VOUT at 2 mA in mV, against the row dropout of at most 200 mV. The sweep starts at 3.6 V at every
corner.

| corner | 2 mA |
|---|---|
| ss_cold_high | 139.5 |
| ss_cold_low | 139.1 |
| ss_hot_low | 179.5 |
| ff_hot_low | 148.6 |
| ff_hot_high | 147.9 |
| ff_cold_high | 110.6 |
| sf_cold_low | 147.8 |
| sf_cold_high | 148.3 |
| sf_hot_low | 183.2 |
| fs_hot_high | 146.0 |
| fs_hot_low | 146.8 |
| fs_cold_high | 106.8 |

### Start-up with late bias

Highest VOUT in V while VIN ramps before IBIAS and VREF, against the row startup_late_bias of at most
1.98 V. The start-up hold keeps GATE within 0.3 mV of VIN 25 us into the run at every crossing, so the pass
device stays off until the bias arrives. Before then VOUT rises only to 32 to 416 mV, mostly the share of the
ramp that C_C couples from GATE. The highest peaks, at the hot corners and 0 A, come 8 to 10 us after the
bias arrives at 30 us.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|
| ss_cold_high | 1.8003 | 1.8001 | 1.7996 | 1.8000 |
| ss_cold_low | 1.8115 | 1.8002 | 1.7992 | 1.8000 |
| ss_hot_low | 1.8165 | 1.8059 | 1.7952 | 1.7998 |
| ff_hot_low | 1.8215 | 1.8175 | 1.7979 | 1.8000 |
| ff_hot_high | 1.8027 | 1.8052 | 1.7992 | 1.8000 |
| ff_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |
| sf_cold_low | 1.8008 | 1.8002 | 1.7991 | 1.8000 |
| sf_cold_high | 1.8003 | 1.8001 | 1.7995 | 1.8000 |
| sf_hot_low | 1.8124 | 1.8058 | 1.7949 | 1.7999 |
| fs_hot_high | 1.8056 | 1.8091 | 1.7992 | 1.8000 |
| fs_hot_low | 1.8232 | 1.8232 | 1.7978 | 1.7999 |
| fs_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |

### Noise

Output noise at 1 mA from 10 Hz to 100 kHz in uVrms, against the row noise of at most 100 uVrms.

| corner | 1 mA, VIN 2.0 V | 1 mA, VIN 3.6 V |
|---|---|---|
| ss_cold_high | 60.16 | 59.01 |
| ss_cold_low | 57.96 | 55.89 |
| ss_hot_low | 79.78 | 78.55 |
| ff_hot_low | 76.37 | 76.03 |
| ff_hot_high | 73.53 | 77.31 |
| ff_cold_high | 60.26 | 59.37 |
| sf_cold_low | 59.34 | 56.29 |
| sf_cold_high | 61.87 | 59.58 |
| sf_hot_low | 78.19 | 77.54 |
| fs_hot_high | 72.65 | 76.60 |
| fs_hot_low | 77.54 | 76.61 |
| fs_cold_high | 59.52 | 58.77 |

### Regulation, start-up and load step

The worst figure of each corner over its VIN values and loads. startup is in us, load_reg, load_reg_vin_min,
replica_settle, undershoot and startup_overshoot in mV, line_reg in mV/V and psrr in dB.

| corner | startup | load_reg | line_reg | replica_settle | load_reg_vin_min | undershoot | startup_overshoot | psrr |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 23.3 | 0.22 | 0.06 | 0.0016 | 0.66 | 223 | 257 | 8.8 |
| ss_cold_low | 18.1 | 0.58 | 0.15 | 0.0012 | 1.46 | 196 | 211 | 10.1 |
| ss_hot_low | 18.8 | 2.81 | 0.46 | 0.0020 | 7.48 | 333 | 332 | 5.1 |
| ff_hot_low | 19.0 | 2.21 | 0.31 | 0.0006 | 4.28 | 322 | 358 | 5.2 |
| ff_hot_high | 25.8 | 1.04 | 0.14 | 0.00001 | 1.75 | 349 | 418 | 6.0 |
| ff_cold_high | 23.3 | 0.16 | 0.04 | 0 | 0.34 | 219 | 263 | 9.0 |
| sf_cold_low | 14.9 | 0.54 | 0.15 | 0.0011 | 1.65 | 197 | 200 | 10.2 |
| sf_cold_high | 23.9 | 0.21 | 0.06 | 0.0015 | 0.81 | 223 | 260 | 8.8 |
| sf_hot_low | 19.0 | 2.56 | 0.47 | 0.0016 | 7.60 | 330 | 315 | 5.8 |
| fs_hot_high | 25.6 | 1.55 | 0.24 | 0.0001 | 2.12 | 349 | 444 | 5.9 |
| fs_hot_low | 18.9 | 2.56 | 0.27 | 0.0011 | 4.70 | 325 | 403 | 4.8 |
| fs_cold_high | 22.6 | 0.17 | 0.04 | 0.0002 | 0.34 | 217 | 260 | 9.0 |

## Zero load in the heat with low passives

The zero-load margin falls wherever the passives are low and the die is hot. At VIN 2.0 V it is 44.2 deg
at fs_hot_low, 45.9 deg at ff_hot_low, 51.3 deg at ss_hot_low and 56.1 deg at sf_hot_low. With the
passives high in the heat it stays at 62.9 to 67.7 deg. ss_cold_low falls to 56.1 deg in the same way,
because its low VCTRL brings M_P2 to its threshold even in the cold.

The cause is M_P2, which should be off at zero load. A2's load resistor R2L is made of res_high_po units, so
with res low VCTRL rests lower, at 1.04 to 1.07 V in the heat at VIN 2.0 V against 1.35 to 1.38 V with res
high. At 125 C M_P2's threshold falls to 0.65 to 0.84 V. M_P2 then conducts with a VSG of 0.73 to 0.81 V,
near or above its threshold, and R_C falls from about 75 kOhm towards R_C2 alone. At zero load the pass
device carries only the divider's 5 uA, so 1/gm_pass is 12.6 to 13.6 kOhm, and the zero of the pass stage
needs R_C well above it. The sizer's lhp_zero budget asks for at least 1.2 times (1 + C_gd/C_C)/gm_pass at
the five corners. The table gives the operating points from `crossings_op.py` on the loop runs.

| corner | VIN | PM | z1 | VCTRL | VSG of M_P2 | Vth of M_P2 | R_VAR | R_C | 1/gm_pass | R_C gm_pass |
|---|---|---|---|---|---|---|---|---|---|---|
| fs_hot_low | 2.0 V | 44.2 deg | complex pair | 1.039 V | 0.764 V | 0.646 V | 12.1 kOhm | 13.5 kOhm | 13.1 kOhm | 1.03 |
| fs_hot_low | 3.6 V | 49.3 deg | 1.05 MHz | 1.172 V | 0.630 V | 0.646 V | 43.9 kOhm | 30.3 kOhm | 13.1 kOhm | 2.32 |
| ff_hot_low | 2.0 V | 45.9 deg | 2.51 MHz | 1.070 V | 0.732 V | 0.696 V | 23.3 kOhm | 21.0 kOhm | 13.6 kOhm | 1.55 |
| ff_hot_low | 3.6 V | 55.7 deg | 515 kHz | 1.208 V | 0.594 V | 0.696 V | 118 kOhm | 48.7 kOhm | 13.6 kOhm | 3.59 |
| ss_hot_low | 2.0 V | 51.3 deg | 1.32 MHz | 0.996 V | 0.807 V | 0.792 V | 35.3 kOhm | 26.4 kOhm | 12.6 kOhm | 2.09 |
| sf_hot_low | 2.0 V | 56.1 deg | 637 kHz | 1.024 V | 0.778 V | 0.842 V | 82.4 kOhm | 41.4 kOhm | 13.1 kOhm | 3.17 |
| ss_cold_low | 2.0 V | 56.1 deg | 1.17 MHz | 0.694 V | 1.107 V | 1.122 V | 28.9 kOhm | 22.7 kOhm | 7.2 kOhm | 3.13 |
| fs_hot_high | 2.0 V | 62.9 deg | 217 kHz | 1.345 V | 0.456 V | 0.646 V | 440 kOhm | 82.7 kOhm | 17.4 kOhm | 4.76 |
| ff_hot_high | 2.0 V | 66.4 deg | 180 kHz | 1.384 V | 0.417 V | 0.696 V | 1.5 MOhm | 97.1 kOhm | 18.0 kOhm | 5.39 |

At fs_hot_low and VIN 2.0 V, R_C is 1.03 times 1/gm_pass. The zero of the pass stage has run up to meet
the C_gd zero, and the loop bench's fit of y21 finds a complex pair of zeros at -1.576 MHz with an
imaginary part of 13.31 MHz. The post script refuses the run, as it would in signoff, so pm_0ua is not
measured there. The loop gain in the same run folder, read by prasize's own loop_gain and crossing, crosses
0 dB at 140.7 kHz with 44.2 deg, 0.8 deg under the row. VOUT is 1.8025 V, so the operating point regulates.

A sweep of light loads at VIN 2.0 V, outside the rows, shows that zero load is the worst point. At
fs_hot_low the z1 fit fails up to 5 uA.

| load | fs_hot_low | ff_hot_low |
|---|---|---|
| 0 A | 44.2 deg | 45.9 deg |
| 1 uA | 47.3 deg | 48.4 deg |
| 2 uA | 50.1 deg | 50.8 deg |
| 5 uA | 56.8 deg | 57.0 deg |
| 10 uA | 64.4 deg | 64.3 deg |

## 100 uA at VIN 3.6 V in the cold with high passives

pm_100ua holds at every crossing, but its margin falls from 84.2 deg at the five corners to 49.6 deg at
sf_cold_high and 54.3 deg at ss_cold_high, both at VIN 3.6 V. At -40 C M_P2's threshold rises to 1.02 to
1.17 V. At VIN 3.6 V and 100 uA, A2 leaves VCTRL at 0.82 to 0.87 V, so M_P2 stays off and R_C stays at
83 to 86 kOhm at ss and sf. The zero then lies at 170 kHz, under the usual crossover. The loop gain stays
above 0 dB up to 3.5 MHz, where the higher poles take the phase. The loop runs as the fixed-R_C design does
at its higher loads. At VIN 2.0 V the same corners leave VCTRL at 0.17 and 0.29 V, and the margin is 85.3 and
85.9 deg. GATE lies 0.14 to 0.15 V under VREF_GATE at both VIN values, so A2 turns the same input into a
VCTRL 0.5 to 0.7 V higher at VIN 3.6 V.

| corner | VIN | PM | UGF | z1 | VCTRL | VSG of M_P2 | Vth of M_P2 | R_VAR | R_C |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold_high | 3.6 V | 49.6 deg | 3.59 MHz | 166 kHz | 0.823 V | 0.977 V | 1.169 V | 1.26 MOhm | 85.8 kOhm |
| ss_cold_high | 3.6 V | 54.3 deg | 3.49 MHz | 172 kHz | 0.862 V | 0.938 V | 1.122 V | 1.17 MOhm | 82.8 kOhm |
| ff_cold_high | 3.6 V | 120.0 deg | 1.34 MHz | 277 kHz | 0.872 V | 0.928 V | 1.020 V | 100 kOhm | 51.6 kOhm |
| ss_cold_high | 2.0 V | 85.3 deg | 261 kHz | 3.02 MHz | 0.169 V | 1.631 V | 1.122 V | 1.4 kOhm | 5.2 kOhm |

## After A2's change

The two cases above led to a change of A2 on commit 26df664: its load R2L from 12 to 16 units and its
degeneration from two units to one. The sky130 design note gives the reason under "Design attempts". The
loop, dc, startup, startup_late and step benches then ran again at all twelve crossings, with the same
commands and the netlists of 26df664. The dropout, noise, load and line benches did not run again, since
A2 sets only VCTRL, which carries no DC current.

| row | limit | worst at the crossings, 26df664 | where |
|---|---|---|---|
| pm_0ua, pm_10ua, pm_100ua, pm_2ma | at least 45 deg | 65.7 deg, 96 points from 65.7 to 116.0 deg | fs_hot_low, VIN 2.0 V, 0 A |
| iq | at most 50 uA | 35.49 uA | ss_cold_low, VIN 3.6 V |
| vout | 1.764 to 1.836 V | 1.7949 V, highest 1.8026 V | sf_hot_low, VIN 2.0 V, 2 mA |
| startup | at most 100 us | 25.88 us | ff_hot_high, VIN 3.6 V, 0 A |
| startup_late_bias | at most 1.98 V | 1.8148 V | fs_hot_low, VIN 2.0 V, 0 A |
| replica_settle | at most 5 mV | 0.0044 mV | ff_hot_high, VIN 2.0 V |
| undershoot (stretch) | at most 150 mV | 357.4 mV, 24 of 24 outside | fs_hot_high, VIN 2.3 V |
| startup_overshoot (stretch) | at most 100 mV | 445.1 mV, 32 of 48 outside | fs_hot_high, VIN 3.6 V, 0 A |

At fs_hot_low, VIN 2.0 V, 0 A VCTRL now rests at 1.362 V, M_P2's VSG is 0.441 V against its 0.646 V
threshold, and R_C is 66.5 kOhm, 5.08 times 1/gm_pass. The margin there is 65.7 deg with z1 at 339 kHz. At
sf_cold_high, VIN 3.6 V, 100 uA VCTRL falls to 0.669 V, M_P2 conducts with R_VAR 40 kOhm, and the margin
is 116.0 deg. Every binding row holds at every crossing.

## After the soft start

Commit dc9c16f added a soft start to the block (the sky130 design note, "Start-up"). The startup,
startup_late and dc benches then ran again at all twelve crossings, with the same commands and the
netlists of dc9c16f. The other benches did not run again, because the soft-start input is off once SS has
risen, and the loop bench at the five corners moved by under 0.1 deg.

| row | limit | worst at the crossings, dc9c16f | where |
|---|---|---|---|
| startup | at most 100 us | 60.43 us, 48 points from 45.12 us | fs_cold_high, VIN 2.0 V, 2 mA |
| startup_peak | at most 1.98 V | 1.8025 V | ss_hot_low, VIN 2.0 V, 0 A |
| startup_late_bias | at most 1.98 V | 1.8024 V | ss_hot_low, VIN 2.0 V, 0 A |
| iq | at most 50 uA | 35.72 uA | ss_cold_low, VIN 3.6 V |
| vout | 1.764 to 1.836 V | 1.7948 V, highest 1.8025 V | sf_hot_low, VIN 2.0 V, 2 mA |
| startup_overshoot (stretch) | at most 100 mV | 0 mV at all 48 points | |

VOUT no longer passes its final value during a start-up at any crossing. The soft start paces the
start-up, so the settle time roughly doubles, and it stays 39.6 us inside its row at worst.

## What the study leaves out

The study runs the schematic only, because the block has no layout yet. It leaves out the mismatch row,
which runs at tt, and the ugf_ratio and z1_ratio rows, which need the sizer's predictions at each corner.
It runs each bench at the loads and VIN values of its rows, apart from the light-load sweep above.
