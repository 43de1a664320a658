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
benches and `[spice] init` are those of signoff/ldo_sky130.toml, with two changes. The loop bench takes the
study's own post script. The sizer predicts nothing at these corners, so `prasize post loop` stops with "no
prediction at corner ss_cold_high" and prints no figure. doc/studies/crossings_loop_post.py takes the same
measurement and prints pm_deg, ugf_hz and z1_hz without the two ratios. The study also runs the
replica-loop bench on ldo_cut and ldo_ctrl_cut, the variants under netlist/sky130/cut/, which signoff's
own configuration does not run.

You run one bench at a time at all twelve corners from the repository root, for example

```
taskset -c 4,5,6 signoff sim doc/studies/crossings_sky130.toml loop --schematic -j 3 \
    --corner ss_cold_high,ss_cold_low,ss_hot_low,ff_hot_low,ff_hot_high,ff_cold_high,sf_cold_low,sf_cold_high,sf_hot_low,fs_hot_high,fs_hot_low,fs_cold_high \
    --out build/crossings/loop
```

Each bench takes under five minutes on four cores.

doc/studies/crossings_op.py reruns the operating point of a loop run folder and prints what sets R_C there.

```
.venv/bin/python doc/studies/crossings_op.py build/crossings/loop/spec/loop/fs_hot_low_iload_10u_vdd_2.0
```

## Results

The study ran every bench below at the twelve crossings on the netlists of commit adb90c2. Every binding
row holds at every crossing. The stretch rows psrr and undershoot miss there, as they miss at the five
corners. The table gives the worst figure of each row at the crossings beside the worst at the five
corners, which comes from `signoff run signoff/ldo_sky130.toml --only spec` on the same netlists and, for
replica_pm, from the study's own run of the five corners.

| row | limit | worst at the crossings | where | worst at the five corners |
|---|---|---|---|---|
| pm_0ua | at least 45 deg | 60.8 deg | fs_hot_low, VIN 2.0 V | 72.8 deg |
| pm_10ua | at least 45 deg | 49.8 deg | fs_hot_low, VIN 2.0 V | 62.4 deg |
| pm_100ua | at least 45 deg | 78.8 deg | fs_hot_low, VIN 3.6 V | 81.4 deg |
| pm_2ma | at least 45 deg | 90.9 deg | ss_hot_low, VIN 3.6 V | 92.0 deg |
| replica_pm | at least 45 deg | 68.5 deg | ff_hot_low, VIN 3.6 V, 0 A | 69.4 deg |
| iq | at most 50 uA | 35.72 uA | ss_cold_low, VIN 3.6 V | 35.57 uA |
| vout | 1.764 to 1.836 V | 1.7948 V, highest 1.8025 V | sf_hot_low, VIN 2.0 V, 2 mA | 1.7969 V, highest 1.8010 V |
| dropout | at most 200 mV | 183.3 mV | sf_hot_low | 182.3 mV |
| noise | at most 100 uVrms | 85.49 uVrms | ss_hot_low, VIN 2.0 V | 79.52 uVrms |
| startup | at most 100 us | 59.85 us | fs_cold_high, VIN 2.0 V, 2 mA | 58.13 us |
| startup_peak | at most 1.98 V | 1.8025 V | ss_hot_low, VIN 2.0 V, 0 A | 1.8010 V |
| startup_late_bias | at most 1.98 V | 1.8024 V | ss_hot_low, VIN 2.0 V, 0 A | 1.8010 V |
| load_reg | at most 10 mV | 2.81 mV | ss_hot_low, VIN 2.3 V | 0.95 mV |
| line_reg | at most 5 mV/V | 0.47 mV/V | ss_hot_low, 2 mA | 0.18 mV/V |
| replica_settle | at most 5 mV | 0.0044 mV | ff_hot_high, VIN 2.0 V | 0.0043 mV |
| load_reg_vin_min (stretch) | at most 10 mV | 7.59 mV | sf_hot_low, VIN 2.0 V | 3.98 mV |
| startup_overshoot (stretch) | at most 100 mV | 0 mV at all 48 points | | 0 mV |
| undershoot (stretch) | at most 150 mV | 263.0 mV, 20 of 24 outside | ff_hot_high, VIN 2.3 V | 267.5 mV |
| psrr (stretch) | at least 30 dB | 13.34 dB, 48 of 48 outside | fs_hot_high, VIN 2.3 V, 2 mA | 13.00 dB |

The replica loop's least margin at the crossings was 29.6 deg on the netlists before commit adb90c2. The
sky130 design note gives the replica loop's compensation under "How the loop and its control work".

ugf_ratio and z1_ratio are not measured, because predictions.csv holds only the five corners.

### Phase margin

The margin of the regulation loop, in degrees. pm_0ua, pm_10ua, pm_100ua and pm_2ma each ask for at least
45 deg. The margins hold at those four loads. Between 10 uA and 100 uA the margin falls
far below 45 deg in the cold with high resistors (the sky130 design note, "Known limits").

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 10 uA, VIN 2.0 V | 10 uA, VIN 3.6 V | 100 uA, VIN 2.0 V | 100 uA, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 80.7 | 80.4 | 88.8 | 59.0 | 87.2 | 120.0 | 94.9 | 102.4 |
| ss_cold_low | 76.3 | 76.1 | 53.4 | 67.0 | 80.8 | 82.9 | 91.9 | 94.0 |
| ss_hot_low | 66.0 | 67.3 | 56.0 | 78.6 | 80.3 | 78.9 | 95.7 | 90.9 |
| ff_hot_low | 65.8 | 68.0 | 51.7 | 60.2 | 80.3 | 79.1 | 91.9 | 92.0 |
| ff_hot_high | 73.3 | 73.5 | 88.4 | 77.1 | 85.4 | 85.1 | 92.9 | 99.4 |
| ff_cold_high | 80.2 | 79.8 | 55.6 | 54.2 | 90.3 | 96.7 | 95.9 | 104.0 |
| sf_cold_low | 75.9 | 75.9 | 85.9 | 65.1 | 81.1 | 83.4 | 92.1 | 94.6 |
| sf_cold_high | 80.1 | 80.2 | 59.4 | 57.1 | 87.8 | 118.7 | 95.1 | 103.1 |
| sf_hot_low | 67.3 | 67.6 | 62.8 | 78.8 | 80.4 | 79.1 | 97.1 | 91.4 |
| fs_hot_high | 73.2 | 73.5 | 84.5 | 82.8 | 84.8 | 84.4 | 92.6 | 98.7 |
| fs_hot_low | 60.8 | 67.6 | 49.8 | 52.0 | 80.2 | 78.8 | 91.8 | 91.4 |
| fs_cold_high | 80.7 | 80.1 | 57.4 | 56.1 | 88.7 | 92.0 | 95.5 | 103.2 |

The least margins lie at 10 uA in the heat with low passives, 49.8 deg at fs_hot_low and 51.7 deg at
ff_hot_low, VIN 2.0 V. At fs_hot_low M_P2 already conducts there, with VCTRL at 1.004 V and a VSG of
0.798 V against its threshold of 0.646 V, so R_C falls to 11.5 kOhm, 2.51 times 1/gm_pass
(doc/studies/crossings_op.py on that loop run).

### Replica loop

The margin of the replica loop in degrees, by Tian's probe between FBR and A1's gate FBA. replica_pm asks
for at least 45 deg.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|
| ss_cold_high | 77.3 | 76.6 | 77.1 | 76.8 |
| ss_cold_low | 78.7 | 78.3 | 78.6 | 78.5 |
| ss_hot_low | 70.6 | 69.0 | 70.9 | 69.2 |
| ff_hot_low | 70.0 | 68.5 | 70.2 | 68.8 |
| ff_hot_high | 70.3 | 69.1 | 70.6 | 69.5 |
| ff_cold_high | 76.5 | 75.5 | 74.9 | 75.6 |
| sf_cold_low | 77.9 | 78.2 | 77.8 | 78.4 |
| sf_cold_high | 77.1 | 76.3 | 76.9 | 76.5 |
| sf_hot_low | 70.3 | 68.8 | 70.6 | 69.1 |
| fs_hot_high | 70.4 | 69.1 | 70.7 | 69.5 |
| fs_hot_low | 70.3 | 68.7 | 70.5 | 69.0 |
| fs_cold_high | 76.5 | 75.8 | 75.2 | 75.9 |

### Output voltage and ground current

VOUT in V, against the row vout of 1.764 to 1.836 V. Every point regulates.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|
| ss_cold_high | 1.8003 | 1.8001 | 1.7996 | 1.8000 |
| ss_cold_low | 1.8006 | 1.8002 | 1.7992 | 1.8000 |
| ss_hot_low | 1.8025 | 1.8014 | 1.7950 | 1.7998 |
| ff_hot_low | 1.8022 | 1.8015 | 1.7979 | 1.7999 |
| ff_hot_high | 1.8010 | 1.8010 | 1.7992 | 1.8000 |
| ff_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |
| sf_cold_low | 1.8007 | 1.8002 | 1.7991 | 1.8000 |
| sf_cold_high | 1.8003 | 1.8001 | 1.7995 | 1.8000 |
| sf_hot_low | 1.8024 | 1.8013 | 1.7948 | 1.7998 |
| fs_hot_high | 1.8013 | 1.8015 | 1.7992 | 1.8000 |
| fs_hot_low | 1.8024 | 1.8019 | 1.7977 | 1.7999 |
| fs_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |

Ground current at zero load in uA, against the row iq of at most 50 uA.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V |
|---|---|---|
| ss_cold_high | 33.53 | 34.47 |
| ss_cold_low | 34.45 | 35.72 |
| ss_hot_low | 33.63 | 34.63 |
| ff_hot_low | 33.71 | 34.57 |
| ff_hot_high | 33.24 | 33.81 |
| ff_cold_high | 33.60 | 34.23 |
| sf_cold_low | 34.51 | 35.59 |
| sf_cold_high | 33.56 | 34.36 |
| sf_hot_low | 33.68 | 34.62 |
| fs_hot_high | 33.26 | 33.86 |
| fs_hot_low | 33.67 | 34.59 |
| fs_cold_high | 33.67 | 34.33 |

### Dropout

VIN - VOUT at 2 mA in mV, against the row dropout of at most 200 mV. The sweep starts at 3.6 V at every
corner.

| corner | 2 mA |
|---|---|
| ss_cold_high | 139.5 |
| ss_cold_low | 139.1 |
| ss_hot_low | 179.6 |
| ff_hot_low | 148.6 |
| ff_hot_high | 147.9 |
| ff_cold_high | 110.6 |
| sf_cold_low | 147.8 |
| sf_cold_high | 148.3 |
| sf_hot_low | 183.3 |
| fs_hot_high | 146.0 |
| fs_hot_low | 146.8 |
| fs_cold_high | 106.8 |

### Start-up with late bias

Highest VOUT in V while VIN ramps before IBIAS and VREF, against the row startup_late_bias of at most
1.98 V.

| corner | 0 A, VIN 2.0 V | 0 A, VIN 3.6 V | 2 mA, VIN 2.0 V | 2 mA, VIN 3.6 V |
|---|---|---|---|---|
| ss_cold_high | 1.8003 | 1.8001 | 1.7996 | 1.8000 |
| ss_cold_low | 1.8006 | 1.8002 | 1.7991 | 1.8000 |
| ss_hot_low | 1.8024 | 1.8014 | 1.7950 | 1.7998 |
| ff_hot_low | 1.8021 | 1.8015 | 1.7979 | 1.7999 |
| ff_hot_high | 1.8010 | 1.8010 | 1.7992 | 1.8000 |
| ff_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |
| sf_cold_low | 1.8007 | 1.8002 | 1.7991 | 1.8000 |
| sf_cold_high | 1.8003 | 1.8001 | 1.7995 | 1.8000 |
| sf_hot_low | 1.8023 | 1.8013 | 1.7948 | 1.7998 |
| fs_hot_high | 1.8013 | 1.8015 | 1.7992 | 1.8000 |
| fs_hot_low | 1.8023 | 1.8019 | 1.7976 | 1.7999 |
| fs_cold_high | 1.8002 | 1.8001 | 1.7999 | 1.8000 |

### Noise

Output noise at 1 mA from 10 Hz to 100 kHz in uVrms, against the row noise of at most 100 uVrms.

| corner | 1 mA, VIN 2.0 V | 1 mA, VIN 3.6 V |
|---|---|---|
| ss_cold_high | 61.61 | 59.65 |
| ss_cold_low | 58.94 | 56.29 |
| ss_hot_low | 85.49 | 79.93 |
| ff_hot_low | 81.08 | 77.27 |
| ff_hot_high | 79.42 | 79.04 |
| ff_cold_high | 61.50 | 59.98 |
| sf_cold_low | 60.36 | 56.69 |
| sf_cold_high | 63.39 | 60.23 |
| sf_hot_low | 83.61 | 78.88 |
| fs_hot_high | 78.71 | 78.34 |
| fs_hot_low | 82.51 | 77.89 |
| fs_cold_high | 60.77 | 59.37 |

### Regulation, start-up and load step

The worst figure of each corner over its VIN values and loads. startup is in us, startup_peak in V,
load_reg, load_reg_vin_min, replica_settle and undershoot in mV, line_reg in mV/V and psrr in dB.

| corner | startup | startup_peak | load_reg | line_reg | replica_settle | load_reg_vin_min | undershoot | psrr |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | 58.0 | 1.8003 | 0.22 | 0.06 | 0.0021 | 0.66 | 175 | 16.7 |
| ss_cold_low | 56.1 | 1.8006 | 0.58 | 0.13 | 0.0016 | 1.46 | 147 | 18.2 |
| ss_hot_low | 54.1 | 1.8025 | 2.81 | 0.47 | 0.0032 | 7.46 | 261 | 13.5 |
| ff_hot_low | 53.0 | 1.8022 | 2.21 | 0.29 | 0.0033 | 4.28 | 254 | 14.3 |
| ff_hot_high | 57.2 | 1.8010 | 1.04 | 0.14 | 0.0044 | 1.75 | 263 | 13.5 |
| ff_cold_high | 58.3 | 1.8002 | 0.16 | 0.04 | 0.0008 | 0.34 | 174 | 16.9 |
| sf_cold_low | 53.7 | 1.8007 | 0.54 | 0.14 | 0.0015 | 1.65 | 144 | 18.2 |
| sf_cold_high | 56.5 | 1.8003 | 0.21 | 0.06 | 0.0020 | 0.81 | 178 | 16.7 |
| sf_hot_low | 52.3 | 1.8024 | 2.56 | 0.45 | 0.0032 | 7.59 | 260 | 13.8 |
| fs_hot_high | 58.3 | 1.8015 | 1.55 | 0.24 | 0.0043 | 2.12 | 260 | 13.3 |
| fs_hot_low | 54.8 | 1.8024 | 2.56 | 0.31 | 0.0032 | 4.70 | 253 | 14.0 |
| fs_cold_high | 59.8 | 1.8002 | 0.17 | 0.04 | 0.0013 | 0.34 | 168 | 16.9 |

## What the study leaves out

The study runs the schematic only, because the block has no layout yet. It leaves out the mismatch row,
which runs at tt, and the ugf_ratio and z1_ratio rows, which need the sizer's predictions at each corner.
It does not run loop_fixed, whose stretch rows hold the fixed-R_C variant that the design is compared with.
It runs each bench at the loads and VIN values of its rows.
