# The sky130 LDO: design and sizing

This note describes the LDO as prasize sizes it on sky130, the choices in designs/ldo.toml and the reasons
for them, and what the sizer predicts. Every figure here comes from `prasize size --kit sky130` on commit
855fcee, unless a row says otherwise. The benches note gives what ngspice measures on the whole block, and
the loop confirmation page holds the loop predictions to it.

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
| ldo_div | feedback divider | 6 and 3 units of 42.8 kOhm |
| ldo_bias | mirrors of IBIAS, cascode biases, start-up hold | |
| ldo_cload | on-chip load | 55 units of 30 x 30 um, 100 pF |

The top cell labels the nets GATE, NCC, NRC, VREF_GATE and VCTRL. netlist/sky130/sizes.json holds every size,
and the netlists and schematics read nothing else.

### Resistor units

A res_high_po_0p35 unit is one head of 718 Ohm in series with a body of 325 Ohm/sq over an effective width
of 0.326 um, so each um of length adds about 1 kOhm. designs/ldo.toml gives the unit lengths under
[kit.sky130.resistor_unit_l_um]. The divider's unit is 42.0 um long, so that the divider draws at most
5.64 uA at fs_cold, within its 5.7 uA share of the ground current. The start-up, replica and A2 resistors, 0.37 to 6.1 MOhm, use units of
184 kOhm, which keep each unit within the description's bound of 200 um.

The sizer measures each unit in ngspice at each corner's res corner and temperature. ngspice applies the
body's temperature coefficient. The ss and ff corners also widen and narrow the poly, so ss_hot lies below
sf_hot and ff_cold above fs_cold.

| unit | length | tt | ss_hot | ff_cold | sf_hot | fs_cold | resistors, units each |
|---|---|---|---|---|---|---|---|
| divider | 42.0 um | 42.75 kOhm | 49.93 kOhm | 36.66 kOhm | 51.60 kOhm | 35.43 kOhm | ldo_div R1 6, R2 3 |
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
6. It checks the budgets, predicts the output noise at 1 mA, and predicts the loop at every corner, VIN and
   load.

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
| iq, zero load, res at its corner | 36.53 uA at fs_cold, VIN 3.6 V | at most 40 uA (50 less 10 of margin) |
| iq_bias, IBIAS, three branches and the start-up pull-down | 4.71 uA at fs_cold, VIN 3.6 V | at most 5 uA |
| iq_ea, tail and both folding branches | 16.00 uA at every corner | at most 16 uA |
| iq_ctrl, A1, A2 and the replica divider | 10.17 uA at fs_cold, VIN 3.6 V | at most 13 uA |
| iq_divider | 5.64 uA at fs_cold | at most 5.7 uA |
| ea_headroom, VIN 1.98 V | 105 mV spare on the EA tail at ff_cold | at least 0 |
| ea_range, zero-load gate | 36 mV below the EA's top at ss_hot, VIN 3.6 V | at least 0 |
| a1_gain | 605 at ss_hot, VIN 3.6 V | at least 300 |
| startup_hold | 5.04 V reach at fs_cold | above 1.2 times 3.6 V |
| lhp_zero | R_C 3.12 times (1 + C_gd/C_C)/gm_pass at fs_cold, VIN 2.0 V, 10 uA | at least 1.2 |
| mp2, ff_cold, VIN 2.0 V, 2 mA, VCTRL at A2's floor | PM 91.7 deg with R_VAR 937 Ohm | at least 45 deg |
| noise, 1 mA, 10 Hz to 100 kHz | 80.2 uVrms at sf_hot, VIN 3.6 V | at most 90 uVrms |

The EA's input headroom is checked at 1.98 V because the dropout bench reaches 0.99 x 1.8 + 0.2 V. The
noise bound is the noise row's 100 uVrms less 10% for extraction.

The sizer also prints the ground current at zero load of each corner, and the divider's share of it.

| corner | iq at VIN 2.0 V | iq at VIN 3.6 V | divider |
|---|---|---|---|
| tt | 35.05 uA | 35.33 uA | 4.68 uA |
| ss_hot | 34.26 uA | 34.49 uA | 4.01 uA |
| ff_cold | 35.96 uA | 36.29 uA | 5.46 uA |
| sf_hot | 34.10 uA | 34.33 uA | 3.88 uA |
| fs_cold | 36.18 uA | 36.53 uA | 5.64 uA |

The resistors' temperature coefficient sets the divider's worst case at the cold corners, where res is
low, rather than at 125 C.

## Output noise

The sizer predicts VOUT's noise at 1 mA from 10 Hz to 100 kHz at every corner, with res at its corner, at
VIN 2.0 and 3.6 V. It takes each device's thermal noise, flicker noise at 1 Hz and flicker exponent from the
gm/ID tables, and 4kTR for the divider, and refers them to VOUT with the loop holding FB at VREF across the
band. netlist/sky130/noise.csv lists every device at every corner and VIN, committed and marked generated.

| corner | VIN 2.0 V | VIN 3.6 V | largest contributors at VIN 3.6 V |
|---|---|---|---|
| tt | 65.8 uVrms | 65.9 uVrms | MS1 and MS2 34.9 uVrms each, R2 29.2 |
| ss_hot | 79.8 uVrms | 79.9 uVrms | MS1 and MS2 40.8 each, R2 36.3 |
| ff_cold | 56.2 uVrms | 56.4 uVrms | MS1 and MS2 30.9 each, R2 23.8 |
| sf_hot | 80.1 uVrms | 80.2 uVrms | MS1 and MS2 41.2 each, R2 36.9 |
| fs_cold | 55.9 uVrms | 56.1 uVrms | MS1 and MS2 30.6 each, R2 23.4 |

The EA's folding sinks MS1 and MS2 and the divider carry about 85% of the noise power. VREF of 0.6 V
multiplies the EA's input-referred noise and the divider's by VOUT/VREF = 3. The model leaves out the pass
device, R_C1, R_C2, M_P2, A1, A2, the replica and the cascode-bias branches, which the noise bench puts
under 0.8 uVrms each.

At tt the prediction is 65.8 uVrms against 64.6 uVrms from the schematic noise bench. At the hot corners it
reads 4 to 11% high, because the loop's gain falls at the top of the band and the model assumes it does not.

## Predictions

The sizer writes netlist/sky130/predictions.csv beside sizes.json, committed and marked generated, so that a
copy rebuilt from sizes.json reads the same predictions. It holds one row per corner, VIN (2.0, 2.3, 3.3 and
3.6 V) and load (0, 10 uA, 100 uA, 1 mA and 2 mA). Each row holds V_GATE, VREF_GATE, VCTRL, R_VAR, R_C,
gm_pass, R_OUT, gm_EA, R_OUT,EA, C_gs, C_gd, the letter's A0, p1, z1 and a, and the UGF and phase margin of
the letter's H(s). Beside them it holds the predicted z1, UGF and phase margin.

The predictions come from the nodal equations of the loop's small-signal network. Its nodes are GATE, NCC,
NRC and VOUT. GATE holds the EA's transconductance and output resistance. The pass device adds its gm, gds,
C_gs and C_gd, and C_C, R_C1 with R_VAR, R_C2, C_L and the divider make up the rest. C_gs is cgg - cgd from
the gm/ID tables, because the pass device's source and body both sit at VIN. prasize solves the network at
50 points a decade for the loop gain broken at the EA's input. The UGF is the single root of |T| = 1, and the
phase margin is 180 deg plus the unwrapped angle of T there. z1 is the zero of least magnitude of
y21 = -gm_pass + s C_gd + s C_C/(1 + s R_C C_C), with its sign. tests/test_nodal.py holds the solution to an
ngspice run of the same network within 2e-8.

The copy of the letter lacks its Fig. 1, so expression (2)'s R_2 cannot be read from it. prasize takes R_2
as the lower resistor of the feedback divider, as the classic LDO figure names it. At 128 kOhm this makes the
R_C/R_2 term of a count at zero load, where R_C is 31 to 99 kOhm.

The least predicted margin is 64.6 deg, at 0 A, fs_cold and VIN 2.0 V. C_C and R_C1 were chosen by a scan of
C_C at 5, 10 and 15 pF against R_C1 from 20 to 120 kOhm, run outside the project with the letter's H(s).

The letter's p1 takes the Miller factor as gm_pass R_OUT. At VIN 2.0 V and 2 mA that product is below 1, so
the letter puts the UGF up to 3.2 times above the nodal one. `prasize size` prints both at tt.

| VIN | load | gm_pass R_OUT | UGF, letter | UGF, nodal | PM, letter | PM, nodal |
|---|---|---|---|---|---|---|
| 2.0 V | 0 | 13.08 | 170.6 kHz | 217.9 kHz | 63.8 deg | 77.1 deg |
| 2.0 V | 10 uA | 17.23 | 285.1 kHz | 312.3 kHz | 86.9 deg | 96.5 deg |
| 2.0 V | 100 uA | 15.49 | 298.6 kHz | 279.2 kHz | 89.5 deg | 90.2 deg |
| 2.0 V | 1 mA | 1.43 | 299.7 kHz | 173.3 kHz | 92.1 deg | 91.9 deg |
| 2.0 V | 2 mA | 0.47 | 299.5 kHz | 93.3 kHz | 92.3 deg | 91.8 deg |
| 3.6 V | 0 | 19.02 | 170.9 kHz | 221.5 kHz | 64.3 deg | 77.2 deg |
| 3.6 V | 10 uA | 30.20 | 279.7 kHz | 307.9 kHz | 85.4 deg | 93.9 deg |
| 3.6 V | 100 uA | 40.83 | 298.5 kHz | 290.1 kHz | 89.3 deg | 89.7 deg |
| 3.6 V | 1 mA | 33.85 | 299.9 kHz | 289.7 kHz | 93.4 deg | 93.3 deg |
| 3.6 V | 2 mA | 27.37 | 300.0 kHz | 287.7 kHz | 93.7 deg | 93.6 deg |

## Planted faults, predicted

The sizer predicts what the two planted circuit faults do, before they are built. Halving the pass
device's width must fail the dropout row, and cutting C_C to a quarter must fail the zero-load phase margin.

| corner | dropout at W | dropout at W/2 | PM, 0 A, VIN 2.0 V | the same with C_C/4 | PM, 0 A, VIN 3.6 V | the same with C_C/4 |
|---|---|---|---|---|---|---|
| tt | 150.4 mV | 281.6 mV | 77.1 deg | 41.3 deg | 77.2 deg | 41.4 deg |
| ss_hot | 185.2 mV | 346.7 mV | 69.7 deg | 36.9 deg | 69.3 deg | 36.9 deg |
| ff_cold | 120.8 mV | 225.9 mV | 79.5 deg | 42.7 deg | 82.2 deg | 44.6 deg |
| sf_hot | 188.5 mV | 351.4 mV | 70.4 deg | 37.1 deg | 69.9 deg | 36.9 deg |
| fs_cold | 117.2 mV | 219.7 mV | 64.6 deg | 33.7 deg | 75.0 deg | 39.8 deg |

Both faults are predicted to be caught at every corner: W/2 exceeds 200 mV, and C_C/4 falls under 45 deg.
The margin of the C_C/4 case is thin at ff_cold, VIN 3.6 V, where the nodal prediction gives 44.6 deg.

signoff plants both faults in every run. Each patches the committed sizes.json, rebuilds the views with
`make views` and simulates its row on the schematic. The table below holds the prediction to what
`signoff run --only faults` on commit a2cfc6c measured. Both faults are caught at every corner.

| corner | dropout at W/2, predicted | measured | PM with C_C/4, 0 A, VIN 2.0 V, predicted | measured | the same at VIN 3.6 V, predicted | measured |
|---|---|---|---|---|---|---|
| tt | 281.6 mV | 271.6 mV | 41.3 deg | 35.2 deg | 41.4 deg | 35.5 deg |
| ss_hot | 346.7 mV | 341.5 mV | 36.9 deg | 32.0 deg | 36.9 deg | 32.1 deg |
| ff_cold | 225.9 mV | 213.8 mV | 42.7 deg | 34.7 deg | 44.6 deg | 37.9 deg |
| sf_hot | 351.4 mV | 346.9 mV | 37.1 deg | 32.4 deg | 36.9 deg | 32.0 deg |
| fs_cold | 219.7 mV | 207.8 mV | 33.7 deg | 26.5 deg | 39.8 deg | 37.9 deg |

The measured margins lie 1.9 to 8.0 deg under the prediction. The nodal margins of the design itself read
2 to 5 deg high (see "Known limits"), and with C_C/4 the UGF moves up towards the poles at GATE that the
nodal network leaves out.

## Known limits

- The A2 model and the EA's output resistance come from the tables at each node's own bias. At VIN 3.6 V and
  10 uA the A2 model puts VCTRL 0.12 to 0.14 V under the schematic's (0.939 against 1.056 V at tt), so the
  predicted R_VAR and R_C are low and z1 high. This gives the z1_ratio misses of 1.71 to 4.58 there, and the
  ugf_ratio miss of 0.58 at ff_cold. With the schematic's VCTRL put in its place, the nodal prediction gives
  ugf_ratio 1.07 to 1.08 and z1_ratio 0.99 at those points (a trial run outside the project).
- The nodal network leaves out the capacitance of the EA's output drains, A2's input and the start-up hold
  at GATE. The predicted UGF reads 3 to 14% above the schematic's and the PM 2 to 5 deg above it at most
  points.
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
