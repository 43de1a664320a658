# Pass device: its width from the dropout row

- Device: pfet_g5v0d10v5 (sky130_fd_pr__pfet_g5v0d10v5), L 0.5 um, fingers of W 6 um, n-well at the source.
- Chosen: 42 fingers, W 252 um (the description's kit.sky130.pass_fingers).
- Weakest corner: sf_hot (process sf, 125 C). Predicted dropout 198.4 mV at W 252 um, 365.4 mV at W/2 126 um.

## The row and the point it sets

- Specification, row dropout: VIN - VOUT at 2 mA where a falling VIN first brings VOUT 1% below its value
  at VIN = 3.6 V; max 200 mV.
- VOUT 1.8 V (description, kit.sky130.vout_v); at the dropout point VOUT = 0.99 x 1.8 V = 1.782 V.
- Metal: 10 mV of the 200 mV goes to source and drain metal at 2 mA (description, pass.metal_drop_v).
  The device's own VSD at the limit is 190 mV; its drain is held at 1.782 V + 10 mV = 1.792 V.
- Gate: 0.30 V above VSS, the floor assumed for the error amplifier until it exists (description,
  pass.gate_floor_v).
- Current: 2 mA load + 5 uA divider = 2.005 mA (description, pass.divider_current_a).
- Limit point: VIN = 1.782 V + 200 mV = 1.982 V; VSG 1.682 V, VSD 0.190 V, VSB 0 V.
- Rule (the architecture, "Budgets"; the design review of the architecture, finding R5): the least W that
  meets the row at the weakest corner, so that W/2 fails it (the planted fault pass_w_half).

## Hand calculation, sf_hot (sf, 125 C)

Long-channel triode, one finger:

    I_D = mu_p C_ox (W/L) [ (V_SG - |V_th|) V_SD - V_SD^2 / 2 ]

Source of every parameter: the model library the kit loads (prasize's kit file, key model_lib),
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section sf:
- model card: continuous/models_fet.spice, subcircuit sky130_fd_pr__pfet_g5v0d10v5, bin phv_model.28
  (L 0.5 to 0.6 um, W 3 to 7 um), BSIM4 level 54, binunit 2, tnom 30 C, tempmod 0, mobmod 0;
- corner shift: continuous/parameters_fet_sf.spice, sw_vth0_sky130_fd_pr__pfet_g5v0d10v5 = -0.08 V.
  The u0 and vsat corner multipliers are commented out in the subcircuit (`* + mulu0`, `* + mulvsat`):
  sf moves only the threshold of this device.
- The micro-binned files under $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/ (for example
  sky130_fd_pr__pfet_g5v0d10v5__ss.pm3.spice, model.39, L 0.5 to 0.6 um, W 5 to 7 um) are not what the
  kit's library loads; their values differ (vth0 -1.146 V, k1 0.320 in that bin). They are not used here.

Geometry (sf: sw_polycd = sw_activecd = 0):
- L_eff = 0.5 um - 2 x lint (45.375 nm) = 0.409 um.
- W_eff = 6 um - 2 x wint (12.277 nm) = 5.975 um.
- W_eff / L_eff = 14.60 (drawn W/L = 12).

Binned values, P = P0 + lP / L_eff + wP / W_eff + pP / (L_eff W_eff), metres:

| parameter | P0 | lP | wP | pP | at W 6 um, L 0.5 um |
|---|---|---|---|---|---|
| vth0 | -0.924231 V | -3.462519e-8 | 5.237022e-7 | -1.985114e-13 | -1.0024 V |
| u0 | 2.48403e-2 m2/Vs | -2.271509e-9 | -5.082386e-8 | 2.159294e-14 | 1.9614e-2 m2/Vs |
| kt1 | -0.757162 V | 5.863234e-8 | -3.496094e-7 | 1.728067e-13 | -0.6017 V |
| ute | -1.700142 | 1.036858e-7 | -1.528967e-6 | 8.3808e-13 | -1.3600 |
| toxe | 11.75 nm | - | - | - | 11.75 nm |

Threshold, 125 C:
- delvto (sf) = -0.08 V x (0.011 x 8 / 0.5 + 0.989) x (-0.012 x 7 / 6 + 1.012) x (0.0030 x 56 / 3 + 0.9970)
  = -0.0979 V.
- |V_th| at 30 C = 1.0024 V + 0.0979 V = 1.1003 V.
- T / tnom = 398.15 K / 303.15 K = 1.3134.
- |V_th| at 125 C = 1.1003 V - 0.6017 V x 0.3134 = 0.912 V (kt1 term; kt2 term zero at VSB 0).

Mobility and oxide, 125 C:
- C_ox = 3.9 x 8.854e-12 F/m / 11.75 nm = 2.939 fF/um2.
- u0 at 125 C = 1.9614e-2 m2/Vs x 1.3134^-1.360 = 1.354e-2 m2/Vs.
- mu_p C_ox = 39.8 uA/V2.

Current at the limit point (VSG 1.682 V, VSD 0.190 V):
- (V_SG - |V_th|) V_SD - V_SD^2 / 2 = 0.770 V x 0.190 V - 0.0181 V2 = 0.1283 V2.
- I_D = 39.8 uA/V2 x 14.60 x 0.1283 V2 = 74.5 uA a finger (12.4 uA/um of drawn W).
- Fingers = 2.005 mA / 74.5 uA = 26.9: 27 fingers, W 162 um.

## ngspice check

Command: `make pass-check` (runs `prasize pass-check --kit sky130 --jobs 8`), 2026-12-24, ngspice-45,
PDK_ROOT=/opt/pdk, 8 cores. Per corner, one finger, drain at 1.792 V, gate at 0.3 V, source and n-well
swept together from 1.792 V to 3.6 V in 1 mV steps; dropout at N fingers is where
N x I_finger(VIN) = 2.005 mA, linear between sweep points.

    corner   process  temp_C  I_finger_at_limit_uA  dropout_mV@42  dropout_mV@21  least_fingers
    tt       tt       27      59.204                165.3          304.6          34
    ss_hot   ss       125     49.617                193.2          358.0          41
    ff_cold  ff       -40     72.303                138.8          255.3          28
    sf_hot   sf       125     48.176                198.4          365.4          42
    fs_cold  fs       -40     75.753                132.7          245.7          27
    weakest corner = sf_hot (dropout 198.4 mV at 42 fingers, 365.4 mV at 21; limit 200 mV)
    least fingers = 42
    description fingers = 42

- Time: 6.0 to 7.3 s wall with 8 runs at once (three runs); 13.4 s with `make pass-check JOBS=2`.
- 41 fingers: 2.005 mA / 41 = 48.90 uA a finger, above the 48.18 uA sf_hot gives at the limit point.

## Hand against ngspice

- Current a finger at the limit point, sf_hot: hand 74.5 uA, ngspice 48.18 uA; the hand figure is 55% high.
- Width: hand 162 um (27 fingers), ngspice 252 um (42 fingers); the hand figure is 36% narrow.
- ngspice's operating point at the limit point (scratch deck: the sf_hot deck with VIN fixed at 1.982 V,
  `op`, `show all`): vth 0.840 V, vgsteff 0.839 V, vds 0.1865 V, vdseff 0.1823 V, vbs -1.7 mV,
  gm 58.6 uS, gds 218 uS, weff 5.975 um, leff 0.409 um.

Where the 55% goes, each factor from the same model card at the same point:

| term the hand calculation leaves out | factor on I_D |
|---|---|
| Mobility degradation: 1 / (1 + ua(T) E + ub(T) E^2), E = (vgsteff + 2 vth) / toxe = 2.14e8 V/m, ua(T) 2.39e-9 m/V, ub(T) -3.08e-19 (m/V)2 | 0.668 |
| Velocity saturation: 1 / (1 + vds / (E_sat L_eff)), vsat(T) 6.48e4 m/s, E_sat L_eff 5.87 V | 0.969 |
| Internal source and drain resistance: rdsw 788.47 ohm um / 5.975 um = 132 ohm, 1 / (1 + R I / vdseff) | 0.966 |
| External source and drain resistance (rsh x nrs, rsh x nrd): vds 0.1865 V of 0.190 V | 0.98 |
| Threshold: ngspice's vth 0.840 V against the hand's 0.912 V (the model's terms beyond vth0, delvto and kt1) | 1.106 |
| Product | 0.68 |

- 74.5 uA x 0.68 = 50.5 uA; ngspice gives 48.18 uA. The other 5% is not taken apart here (the bulk-charge
  factor Abulk on the VSD^2/2 term and the model's remaining terms).
- Body effect: none at the point; source and n-well are tied (vbs -1.7 mV, the drop in the source resistance).
- Mobility degradation is the largest term: at VSG 1.68 V the vertical field is 2.1e8 V/m, and the
  long-channel formula takes u0 at zero field.

## Predicted dropout at W and at W/2 (the planted fault pass_w_half)

Recorded before any layout. Pass device alone, drain at 0.99 x VOUT + 10 mV metal, gate at 0.30 V,
2.005 mA; W/2 as 21 fingers of 6 um.

| corner | W 252 um (42 fingers), mV | W/2 126 um (21 fingers), mV | limit, mV |
|---|---|---|---|
| tt (27 C) | 165.3 | 304.6 | 200 |
| ss_hot (ss, 125 C) | 193.2 | 358.0 | 200 |
| ff_cold (ff, -40 C) | 138.8 | 255.3 | 200 |
| sf_hot (sf, 125 C) | 198.4 | 365.4 | 200 |
| fs_cold (fs, -40 C) | 132.7 | 245.7 | 200 |

- Expected catch: at W/2 the dropout row fails at every corner, by 45.7 mV (fs_cold) to 165.4 mV (sf_hot).
- At W the row holds at every corner; the least margin is 1.6 mV at sf_hot.
- A fault that halves the finger width to 3 um instead of the count puts the finger on the bin edge
  (phv_model.28, W 3 to 7 um); this prediction scales 6 um fingers and does not cover that case.

## Margins and what would move the count

- Margin at 42 fingers, sf_hot: 1.6 mV of dropout; 0.9% of finger current (48.18 uA against 47.74 uA
  needed).
- Gate floor: 42 fingers meet the row at sf_hot up to a floor of about 0.3075 V (scratch deck, op at
  VIN 1.982 V: 47.74 uA at 0.3075 V, 47.60 uA at 0.31 V). The EA's real floor replaces
  pass.gate_floor_v when the EA exists; `make pass-check` then gives the count again.
- Metal: the 10 mV share is an allotment, not an extracted figure; signoff's extracted dropout row decides.
