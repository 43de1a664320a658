# Pass device

The pass device is a pfet_g5v0d10v5 of 40 fingers, 6 um wide and 0.5 um long, 240 um in all. The sizer
(`prasize size --kit sky130`) picks the count from the gm/ID tables and writes it to netlist/sky130/sizes.json.
`make pass-check` then runs the device alone in ngspice at every corner and holds the sizer's dropout
prediction to it. At the weakest corner, sf_hot, the sizer predicts 189.0 mV and ngspice gives 188.5 mV,
against a target of 190 mV. At half the count, 20 fingers, ngspice gives 350.8 mV.

## The dropout point

The dropout row of the specification is VIN - VOUT at 2 mA, where a falling VIN first brings VOUT 1% below
its value at VIN 3.6 V. Its limit is 200 mV. The sizer holds the pass device to 190 mV, which leaves 10 mV
(pass.dropout_margin_v in designs/ldo.toml) for extraction.

| quantity | value | source |
|---|---|---|
| VOUT at the dropout point | 0.99 x 1.8 V = 1.782 V | kit.sky130.vout_v |
| drain | 1.782 V + 10 mV = 1.792 V | pass.metal_drop_v, the share of the source and drain metal |
| target point | VIN = 1.782 V + 190 mV = 1.972 V, VSD 180 mV | row limit less pass.dropout_margin_v |
| gate | the error amplifier's floor at that corner | the sizer, from ea.floor_current_fraction |
| current | 2 mA plus the divider's current at that corner | the row's load, the sizer's divider |
| n-well | tied to the source | the cell |

The floor is the GATE voltage at which the error amplifier's output branch still sinks 90% of its current.
The sizer works it out at each corner from the tables and writes it, with the divider current, to
build/sky130/dropout_predictions.csv.

## How the sizer picks the count

The sizer takes the least finger count whose dropout, read from the tables at each corner's floor and
current, is at most 190 mV at every corner. It also predicts the dropout at half that count, which is what
the planted fault pass_w_half builds. The width is never chosen for the fault's sake.

## Checking the prediction

`make pass-check` runs `prasize pass-check --kit sky130`. You need netlist/sky130/sizes.json and
build/sky130/dropout_predictions.csv, so run `make size` first. The check runs one ngspice deck a corner,
each in its own folder under build/sky130/pass_check/.

Each deck biases one finger. The drain sits at the corner's drain_v and the gate at its floor_v, both from
the predictions file. The source and n-well sweep together from the drain voltage to 3.6 V in 1 mV steps.
The dropout at N fingers is the VIN where N times the finger current first reaches the corner's total
current, less 0.99 VOUT, linear between sweep points.

| file | content |
|---|---|
| build/sky130/pass_check/CORNER/pass_dropout.sp | the deck |
| build/sky130/pass_check/CORNER/ngspice.log, sweep.txt | the run's log and its sweep |
| build/sky130/pass_check/pass_check.csv | each corner's figures beside the prediction |

The check stops with a message that names the corner or the file in these cases.

| case | message names |
|---|---|
| a corner's dropout at the full count is over 190 mV | the limits file and each corner over it |
| ngspice and the prediction differ by more than 3 mV at the full count | the predictions file and each corner |
| the predictions file is missing or garbled, lacks a corner or has one too many | the predictions file |
| the predictions and sizes.json give different finger counts | both files |
| a run fails, prints no results or writes no sweep | that run's log |

### Result

The figures below come from `prasize pass-check --kit sky130 --jobs 4` at commit 898876a, with ngspice-45 and
PDK_ROOT=/opt/pdk. The predictions come from the `prasize size --kit sky130` run that wrote
netlist/sky130/sizes.json as committed in c303501. The five runs took 12.7 s with four at once.

| corner | floor, V | divider, uA | ngspice at 40, mV | predicted at 40, mV | difference, mV | ngspice at 20, mV | predicted at 20, mV | difference, mV | least fingers |
|---|---|---|---|---|---|---|---|---|---|
| tt (27 C) | 0.176 | 5.048 | 150.1 | 150.4 | -0.3 | 280.2 | 281.6 | -1.5 | 31 |
| ss_hot (ss, 125 C) | 0.207 | 4.395 | 185.0 | 185.4 | -0.4 | 345.7 | 347.0 | -1.3 | 39 |
| ff_cold (ff, -40 C) | 0.155 | 5.939 | 120.5 | 120.9 | -0.4 | 224.9 | 226.0 | -1.1 | 25 |
| sf_hot (sf, 125 C) | 0.205 | 4.395 | 188.5 | 189.0 | -0.4 | 350.8 | 352.2 | -1.4 | 40 |
| fs_cold (fs, -40 C) | 0.155 | 5.939 | 116.9 | 117.2 | -0.3 | 218.9 | 219.6 | -0.7 | 24 |

The least-fingers column is the least count that reaches 190 mV at that corner in ngspice. sf_hot needs
40, the count that the sizer chose.

The tables predict 0.3 to 0.4 mV high at the full count and 0.7 to 1.5 mV high at half of it. At the full
count the device sits at VSD 180 mV, between the tables' VDS points at 150 and 200 mV, so the sizer
interpolates there. The bound of 3 mV is seven times the widest difference at the full count and still
catches a prediction that is 10 mV wrong.

## Hand calculation, sf_hot

This section works the finger current at the target point by the long-channel triode formula, for one
finger:

    I_D = mu_p C_ox (W/L) [ (V_SG - |V_th|) V_SD - V_SD^2 / 2 ]

Every parameter comes from the model library that the kit loads (key model_lib of the kit file),
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section sf. The model card is
continuous/models_fet.spice, subcircuit sky130_fd_pr__pfet_g5v0d10v5, bin phv_model.28 (L 0.5 to 0.6 um,
W 3 to 7 um), BSIM4 level 54, binunit 2, tnom 30 C, tempmod 0, mobmod 0. The corner's shift is in
continuous/parameters_fet_sf.spice, where sw_vth0_sky130_fd_pr__pfet_g5v0d10v5 = -0.08 V. The u0 and vsat
corner multipliers are commented out in the subcircuit (`* + mulu0`, `* + mulvsat`), so sf moves only the
threshold of this device.

The micro-binned files under $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/ are not what the kit's library
loads, and their values differ. For example, sky130_fd_pr__pfet_g5v0d10v5__ss.pm3.spice, model.39, has
vth0 -1.146 V and k1 0.320. They are not used here.

With sw_polycd = sw_activecd = 0 at sf, L_eff = 0.5 um - 2 x 45.375 nm = 0.409 um and
W_eff = 6 um - 2 x 12.277 nm = 5.975 um, so W_eff / L_eff = 14.60 against a drawn 12.

Each binned value is P = P0 + lP / L_eff + wP / W_eff + pP / (L_eff W_eff), in metres.

| parameter | P0 | lP | wP | pP | at W 6 um, L 0.5 um |
|---|---|---|---|---|---|
| vth0 | -0.924231 V | -3.462519e-8 | 5.237022e-7 | -1.985114e-13 | -1.0024 V |
| u0 | 2.48403e-2 m2/Vs | -2.271509e-9 | -5.082386e-8 | 2.159294e-14 | 1.9614e-2 m2/Vs |
| kt1 | -0.757162 V | 5.863234e-8 | -3.496094e-7 | 1.728067e-13 | -0.6017 V |
| ute | -1.700142 | 1.036858e-7 | -1.528967e-6 | 8.3808e-13 | -1.3600 |
| toxe | 11.75 nm | - | - | - | 11.75 nm |

| step, 125 C | value |
|---|---|
| delvto (sf) = -0.08 V x (0.011 x 8 / 0.5 + 0.989) x (-0.012 x 7 / 6 + 1.012) x (0.0030 x 56 / 3 + 0.9970) | -0.0979 V |
| abs(V_th) at 30 C = 1.0024 V + 0.0979 V | 1.1003 V |
| T / tnom = 398.15 K / 303.15 K | 1.3134 |
| abs(V_th) at 125 C = 1.1003 V - 0.6017 V x 0.3134 (kt2 term zero at VSB 0) | 0.912 V |
| C_ox = 3.9 x 8.854e-12 F/m / 11.75 nm | 2.939 fF/um2 |
| u0 at 125 C = 1.9614e-2 m2/Vs x 1.3134^-1.360 | 1.354e-2 m2/Vs |
| mu_p C_ox | 39.8 uA/V2 |

At the target point the gate is at the sf_hot floor, 0.2055 V, so V_SG = 1.972 V - 0.2055 V = 1.7665 V and
V_SD = 0.180 V. The bracket is 0.8545 V x 0.180 V - 0.0162 V2 = 0.1376 V2, and
I_D = 39.8 uA/V2 x 14.60 x 0.1376 V2 = 80.0 uA a finger. The total of 2.0044 mA then needs 25.1 fingers, so
26 fingers or 156 um.

## Hand against ngspice

The hand calculation gives 80.0 uA a finger at the target point. ngspice gives 50.54 uA (the sf_hot run
above), so the hand figure is 58% high and its width, 26 fingers, 35% narrow of the 40 that ngspice needs.

A scratch deck gave ngspice's operating point at the target point. It is the sf_hot deck with VIN fixed at
1.972 V, `op` and `show all`. It reads vth 0.840 V, vgsteff 0.924 V, vds 0.1763 V, vdseff 0.1728 V,
vbs -1.8 mV, gm 53.8 uS, gds 249 uS, weff 5.975 um and leff 0.409 um.

Each factor below comes from the same model card at the same point.

| term the hand calculation leaves out | factor on I_D |
|---|---|
| Mobility degradation, 1 / (1 + ua(T) E + ub(T) E^2), with E = (vgsteff + 2 vth) / toxe = 2.22e8 V/m, ua(T) 2.39e-9 m/V, ub(T) -3.08e-19 (m/V)2 | 0.660 |
| Velocity saturation, 1 / (1 + vds / (E_sat L_eff)), with vsat(T) 6.48e4 m/s and E_sat L_eff 5.93 V | 0.971 |
| Internal source and drain resistance, rdsw 788.47 ohm um / 5.975 um = 132 ohm, 1 / (1 + R I / vdseff) | 0.963 |
| External source and drain resistance (rsh x nrs, rsh x nrd), vds 0.1763 V of 0.180 V | 0.980 |
| Threshold, ngspice's vth 0.840 V against the hand's 0.912 V (the model's terms beyond vth0, delvto and kt1) | 1.094 |
| Product | 0.662 |

80.0 uA x 0.662 = 52.9 uA, against ngspice's 50.54 uA. The other 4.5% is not taken apart here. It lies in the
bulk-charge factor Abulk on the VSD^2/2 term and the model's remaining terms. There is no body effect, since
the source and n-well are tied (vbs -1.8 mV is the drop in the source resistance). Mobility degradation is
the largest term. At VSG 1.77 V the vertical field is 2.2e8 V/m, and the long-channel formula takes u0 at
zero field.

## Dropout at W and W/2 (the planted fault pass_w_half)

The fault halves the count in netlist/sky130/sizes.json to 20 fingers, 120 um. By the ngspice figures in the
result table, the dropout row then fails at every corner, by 18.9 mV at fs_cold up to 150.8 mV at sf_hot.
At 40 fingers the row holds at every corner, with 11.5 mV to spare at sf_hot.

A fault that halved the finger width to 3 um instead of the count would put the finger on the bin edge
(phv_model.28, W 3 to 7 um). These figures scale 6 um fingers and do not cover that case.

## Margins

At sf_hot, 40 fingers reach 188.5 mV, 1.5 mV under the 190 mV target. In current the margin is 0.9%, since
a finger gives 50.54 uA at the target point and 2.0044 mA / 40 = 50.11 uA is needed. At 39 fingers each
would need 51.39 uA, so 39 miss the target.

The count moves when the error amplifier's floor moves. A higher floor at sf_hot lowers VSG and raises the
dropout, and `make size` then picks the count again. The 10 mV metal share is an allotment, not an
extracted figure. The extracted dropout row in sign-off decides.
