# The sky130 LDO: design and sizing

This note describes the LDO as prasize sizes it on sky130, the choices in designs/ldo.toml and the reasons
for them, and what the sizer predicts. Every figure here comes from `make size KIT=sky130` (which runs
`prasize size --kit sky130`) on commit 2a541ed, unless a row says otherwise. The loop-gain bench holds the loop
predictions to ngspice on the whole block (doc/benches.md, doc/confirm_sky130.md). The other benches come
later, and signoff/pending lists them.

## The block

The LDO regulates VOUT to 1.8 V from VIN 2.0 to 3.6 V and loads of 0 to 2 mA, against a 0.6 V reference.

| pin | use |
|---|---|
| VIN | supply, 2.0 to 3.6 V |
| VOUT | regulated output, 1.8 V |
| SENSE | top of the feedback divider; join it to VOUT at the load |
| VREF | reference, 0.6 V |
| IBIAS | bias current into the block, 1 uA |
| VSS | ground |

The block is built from seven cells. Every transistor is a thick-oxide device of 6 um fingers, the width at
which the gm/ID tables were swept. Every resistor is made of units of sky130_fd_pr__res_high_po_0p35 in
series, and every capacitor of cap_mim_m3_1 units in parallel.

| cell | content | devices |
|---|---|---|
| ldo_pass | pass device | 40 fingers of 6/0.5 um |
| ldo_ea | PMOS-input folded cascode, 8 uA tail, two 4 uA folding branches | pair 11 fingers of 6/4, sinks 16 of 6/4, tail 16 of 6/4, top 4 of 6/8 |
| ldo_comp | R_C2, R_C1 with M_P2 across it, C_C | R_C2 3.5 kOhm, R_C1 79.2 kOhm, C_C 10.1 pF, M_P2 2 fingers of 6/0.5 |
| ldo_ctrl | A1, the replica M_P1 and its divider, A2 | A1 at half the EA's currents, M_P1 4 fingers of 6/0.5 |
| ldo_div | feedback divider | 6 and 3 units of 39.6 kOhm |
| ldo_bias | mirrors of IBIAS, cascode biases, start-up hold | |
| ldo_cload | on-chip load | 55 units of 30 x 30 um, 100 pF |

The top cell labels the nets GATE, NCC, NRC, VREF_GATE and VCTRL. netlist/sky130/sizes.json holds every size,
and the netlists and schematics read nothing else.

### Resistor units

A res_high_po_0p35 unit is one head of 718 Ohm in series with a body of 325 Ohm/sq over an effective width
of 0.326 um, so each um of length adds about 1 kOhm. designs/ldo.toml gives the unit lengths under
[kit.sky130.resistor_unit_l_um]. The start-up, replica and A2 resistors, 0.37 to 6.1 MOhm, use units of
184 kOhm, which keep each unit within the description's bound of 200 um.

The sizer measures each unit in ngspice at each corner's res corner and temperature. ngspice applies the
body's temperature coefficient. The ss and ff corners also widen and narrow the poly, so ss_hot lies below
sf_hot and ff_cold above fs_cold.

| unit | length | tt | ss_hot | ff_cold | sf_hot | fs_cold | resistors, units each |
|---|---|---|---|---|---|---|---|
| divider | 38.85 um | 39.62 kOhm | 46.26 kOhm | 33.98 kOhm | 47.81 kOhm | 32.84 kOhm | ldo_div R1 6, R2 3 |
| rc1 | 38.85 um | 39.62 kOhm | 46.26 kOhm | 33.98 kOhm | 47.81 kOhm | 32.84 kOhm | R_C1 2 |
| rc2 | 2.525 um | 3.48 kOhm | 4.01 kOhm | 3.01 kOhm | 4.14 kOhm | 2.91 kOhm | R_C2 1 |
| cascode | 72.95 um | 73.54 kOhm | 85.92 kOhm | 63.05 kOhm | 88.81 kOhm | 60.93 kOhm | ldo_bias RBN 4, RBP 7 |
| startup | 184.25 um | 184.28 kOhm | 215.38 kOhm | 157.94 kOhm | 222.63 kOhm | 152.62 kOhm | ldo_bias RS 33 |
| replica | 184.25 um | 184.28 kOhm | 215.38 kOhm | 157.94 kOhm | 222.63 kOhm | 152.62 kOhm | ldo_ctrl RREPT 12, RREPB 6, RREPC 2 |
| a2 | 184.25 um | 184.28 kOhm | 215.38 kOhm | 157.94 kOhm | 222.63 kOhm | 152.62 kOhm | ldo_ctrl R2S 2, R2L 12 |

## How the loop and its control work

The EA drives GATE. C_C and the series resistance R_C = R_C2 + (R_C1 parallel R_VAR) run from GATE to VOUT,
with R_C on the VOUT side. M_P2 is R_VAR. Its source and n-well sit at NRC, which rests at VOUT, so its gate
drive is VOUT - VCTRL.

A1 holds the replica M_P1 at the pass device's zero-load current density. M_P1 drives a divider 9 times the
main one, and A1 compares its tap with VREF, so VREF_GATE settles where GATE would sit at zero load. A2
compares GATE with VREF_GATE. As the load grows, GATE falls below VREF_GATE, A2 pulls VCTRL down, M_P2 turns
on and R_C falls, which moves z1 up with the load.

A2 is an NMOS pair with separate 0.5 uA tails and 369 kOhm between the sources. Its GATE side feeds a unity
PMOS mirror, which drives a load resistor to VSS. The resistor sets a gain of 4, so VCTRL rests near 1.1 to
1.3 V at zero load, where M_P2 is off, and falls to 0 V at 2 mA.

While IBIAS carries no current, the bias line BP rises to VIN, the 6.1 MOhm pull-down takes node SU to VSS,
and the hold device MPH pulls GATE to VIN. The pass device then stays off until the EA is biased.

## Sizing, in order

You size the design with `make size`. The sizer reads the description, the gm/ID tables and the passives that
it characterises in ngspice at each corner's res and cap. It then works in this order.

1. It sizes every device from its role's gm/ID and L at tt, as a whole number of 6 um fingers. Mirror
   outputs keep whole ratios to their diodes.
2. It chooses each cascode bias as a diode plus a resistor's drop. The drop leaves 80 mV above saturation
   under each cascode at tt.
3. It finds the EA's floor at each corner. This is the GATE voltage at which the output branch still sinks
   90% of the current it sinks at 1.5 V.
4. It chooses the least pass finger count whose dropout is at most 190 mV at every corner, with the gate at
   that corner's floor and 10 mV of the row given to metal.
5. It places M_P1 at the pass count over the replica ratio, and builds the dividers from whole units.
6. It checks the budgets, then predicts the loop at every corner, VIN and load.

| corner | EA floor | dropout, 40 fingers | dropout, 20 fingers |
|---|---|---|---|
| tt | 0.176 V | 150.4 mV | 281.6 mV |
| ss_hot | 0.206 V | 185.2 mV | 346.7 mV |
| ff_cold | 0.154 V | 120.8 mV | 225.9 mV |
| sf_hot | 0.203 V | 188.5 mV | 351.4 mV |
| fs_cold | 0.156 V | 117.2 mV | 219.7 mV |

`make pass-check` holds these dropout figures to a direct ngspice run of the pass device at each corner's
floor.

## Budgets

The sizer stops with a message naming the budget when one misses, and writes nothing. Each row below is the
worst case over the corners and VIN values the budget covers.

| budget | worst case | bound |
|---|---|---|
| iq, zero load, res at its corner | 36.97 uA at fs_cold, VIN 3.6 V | at most 40 uA (50 less 10 of margin) |
| ea_headroom, VIN 1.98 V | 105 mV spare on the EA tail at ff_cold | at least 0 |
| ea_range, zero-load gate | 41 mV below the EA's top at ss_hot, VIN 3.6 V | at least 0 |
| a1_gain | 605 at ss_hot, VIN 3.6 V | at least 300 |
| startup_hold | 5.04 V reach at fs_cold | above 1.2 times 3.6 V |
| lhp_zero | R_C 3.12 times (1 + C_gd/C_C)/gm_pass at fs_cold, VIN 2.0 V, 10 uA | at least 1.2 |
| mp2, ff_cold, VIN 2.0 V, 2 mA, VCTRL at A2's floor | PM 92.4 deg with R_VAR 937 Ohm | at least 45 deg |

The EA's input headroom is checked at 1.98 V because the dropout bench reaches 0.99 x 1.8 + 0.2 V.

The sizer also prints the ground current at zero load of each corner, and the divider's share of it.

| corner | iq at VIN 2.0 V | iq at VIN 3.6 V | divider |
|---|---|---|---|
| tt | 35.41 uA | 35.69 uA | 5.05 uA |
| ss_hot | 34.57 uA | 34.80 uA | 4.32 uA |
| ff_cold | 36.39 uA | 36.72 uA | 5.89 uA |
| sf_hot | 34.41 uA | 34.63 uA | 4.18 uA |
| fs_cold | 36.62 uA | 36.97 uA | 6.09 uA |

## Predictions

The sizer writes netlist/sky130/predictions.csv beside sizes.json, committed and marked generated, so that a
copy rebuilt from sizes.json reads the same predictions. It holds one row per corner, VIN (2.0, 2.3, 3.3 and
3.6 V) and load
(0, 10 uA, 100 uA, 1 mA and 2 mA). Each row holds V_GATE, VREF_GATE, VCTRL, R_VAR, R_C, gm_pass, R_OUT,
R_OUT,EA, A0, the letter's p1, z1 and a, the signed z1, and the UGF and phase margin.

The letter's transfer function is expression (1) of its "Proposed compensation" section. prasize takes its
UGF as the root of |H(jw)| = 1 and the phase margin from the angle of H there. The zero is the signed
1/(C_C (R_C - (1 + C_gd/C_C)/gm_pass)), so a right-half-plane zero lowers the margin.

The copy of the letter lacks its Fig. 1, so expression (2)'s R_2 cannot be read from it. prasize takes R_2
as the lower resistor of the feedback divider, as the classic LDO figure names it. At 119 kOhm this makes the
R_C/R_2 term of a count at zero load, where R_C is 31 to 99 kOhm.

The least predicted margin is 56.4 deg, at 0 A, fs_cold and VIN 2.0 V. C_C and R_C1 were chosen by a scan, run outside the project with the
sizer's own prediction, of C_C at 5, 10 and 15 pF against R_C1 from 20 to 120 kOhm. At 5 pF no R_C1 up to 80 kOhm reached 45 deg at zero load. The
letter's p1 assumes gm_pass R_OUT is much larger than 1, which fails at VIN 2.0 V and 2 mA, so its UGF there
is not a fair prediction. A nodal solution replaces it later (signoff/pending).

## Planted faults, predicted

The sizer predicts what the two planted circuit faults do, before they are built. Halving the pass
device's width must fail the dropout row, and cutting C_C to a quarter must fail the zero-load phase margin.

| corner | dropout at W | dropout at W/2 | PM, 0 A, VIN 2.0 V | the same with C_C/4 | PM, 0 A, VIN 3.6 V | the same with C_C/4 |
|---|---|---|---|---|---|---|
| tt | 150.4 mV | 281.6 mV | 65.1 deg | 35.4 deg | 65.6 deg | 35.8 deg |
| ss_hot | 185.2 mV | 346.7 mV | 57.7 deg | 30.8 deg | 57.8 deg | 30.9 deg |
| ff_cold | 120.8 mV | 225.9 mV | 67.8 deg | 37.2 deg | 70.6 deg | 39.0 deg |
| sf_hot | 188.5 mV | 351.4 mV | 58.3 deg | 31.2 deg | 58.4 deg | 31.2 deg |
| fs_cold | 117.2 mV | 219.7 mV | 56.4 deg | 30.1 deg | 64.5 deg | 35.0 deg |

Both faults are predicted to be caught at every corner: W/2 exceeds 200 mV, and C_C/4 falls under 45 deg.

## Known limits

- The A2 model and the EA's output resistance come from the tables at each node's own bias. Neither has been
  held to a simulation of the whole block yet.
- Before commit 2a541ed every resistor was res_xhigh_po_0p35, and ngspice's operating point of the whole
  block could land in states that no circuit can hold. Signoff runs of the loop-gain deck at the five
  corners, VIN 2.0 and 3.6 V and loads of 0, 10 uA, 100 uA and 2 mA landed in 6 of 40 cases on VOUT at 2.6 to
  3.5 V, FB at 137 V, or an inner node of R_C1 at -1.2e9 V. ngspice also printed "out of range for ^" errors,
  and an error voids a signoff run. The cause is the body term of the xhigh model,
  rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228. Above some tens of volts across a unit
  the body's resistance turns negative and its current tends to a constant, so the block's DC equations have
  false solutions. A copy of the netlists with every unit res_high_po_0p35, whose body is a plain sheet
  resistance, found the regulating point in all 40 runs with ngspice's default operating-point algorithm and
  no error. This is why every resistor is res_high_po_0p35. Each bench of the block must still check that its
  operating point regulates before it measures.
