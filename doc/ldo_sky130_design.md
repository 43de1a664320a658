# The sky130 LDO: design and sizing

This note describes the LDO as prasize sizes it on sky130, the choices in designs/ldo.toml and the reasons
for them, and what the sizer predicts. Every figure here comes from `make size KIT=sky130` (which runs
`prasize size --kit sky130`) on commit 8cad6c9, unless a row says otherwise. The benches that hold these
figures to ngspice on the whole block come later, and signoff/pending lists them.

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
which the gm/ID tables were swept. Every resistor is made of units of sky130_fd_pr__res_xhigh_po_0p35 in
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

While IBIAS carries no current, the bias line BP rises to VIN, the 5.9 MOhm pull-down takes node SU to VSS,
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
| ss_hot | 0.207 V | 185.4 mV | 347.0 mV |
| ff_cold | 0.155 V | 120.9 mV | 226.0 mV |
| sf_hot | 0.205 V | 189.0 mV | 352.2 mV |
| fs_cold | 0.155 V | 117.2 mV | 219.6 mV |

`make pass-check` holds these dropout figures to a direct ngspice run of the pass device at each corner's
floor.

## Budgets

The sizer stops with a message naming the budget when one misses, and writes nothing. Each row below is the
worst case over the corners and VIN values the budget covers.

| budget | worst case | bound |
|---|---|---|
| iq, zero load, res at its corner | 36.80 uA at ff_cold, VIN 3.6 V | at most 40 uA (50 less 10 of margin) |
| ea_headroom, VIN 1.98 V | 105 mV spare on the EA tail at ff_cold | at least 0 |
| ea_range, zero-load gate | 50 mV below the EA's top at ss_hot, VIN 3.6 V | at least 0 |
| a1_gain | 621 at ss_hot, VIN 3.6 V | at least 300 |
| startup_hold | 5.01 V reach at fs_cold | above 1.2 times 3.6 V |
| lhp_zero | R_C 3.47 times (1 + C_gd/C_C)/gm_pass at fs_cold, VIN 2.0 V, 10 uA | at least 1.2 |
| mp2, ff_cold, VIN 2.0 V, 2 mA, VCTRL at A2's floor | PM 92.4 deg with R_VAR 937 Ohm | at least 45 deg |

The EA's input headroom is checked at 1.98 V because the dropout bench reaches 0.99 x 1.8 + 0.2 V.

## Predictions

The sizer writes build/sky130/predictions.csv with one row per corner, VIN (2.0, 2.3, 3.3 and 3.6 V) and load
(0, 10 uA, 100 uA, 1 mA and 2 mA). Each row holds V_GATE, VREF_GATE, VCTRL, R_VAR, R_C, gm_pass, R_OUT,
R_OUT,EA, A0, the letter's p1, z1 and a, the signed z1, and the UGF and phase margin.

The letter's transfer function is expression (1) of its "Proposed compensation" section. prasize takes its
UGF as the root of |H(jw)| = 1 and the phase margin from the angle of H there. The zero is the signed
1/(C_C (R_C - (1 + C_gd/C_C)/gm_pass)), so a right-half-plane zero lowers the margin.

The copy of the letter lacks its Fig. 1, so expression (2)'s R_2 cannot be read from it. prasize takes R_2
as the lower resistor of the feedback divider, as the classic LDO figure names it. At 119 kOhm this makes the
R_C/R_2 term of a count at zero load, where R_C is 79 to 93 kOhm.

The least predicted margin is 57.3 deg, at 0 A and ss_hot. C_C and R_C1 were chosen by a scan, run outside the project with the
sizer's own prediction, of C_C at 5, 10 and 15 pF against R_C1 from 20 to 120 kOhm. At 5 pF no R_C1 up to 80 kOhm reached 45 deg at zero load. The
letter's p1 assumes gm_pass R_OUT is much larger than 1, which fails at VIN 2.0 V and 2 mA, so its UGF there
is not a fair prediction. A nodal solution replaces it later (signoff/pending).

## Planted faults, predicted

The sizer predicts what the two planted circuit faults do, before they are built. Halving the pass
device's width must fail the dropout row, and cutting C_C to a quarter must fail the zero-load phase margin.

| corner | dropout at W | dropout at W/2 | PM, 0 A, VIN 2.0 V | the same with C_C/4 | PM, 0 A, VIN 3.6 V | the same with C_C/4 |
|---|---|---|---|---|---|---|
| tt | 150.4 mV | 281.6 mV | 65.1 deg | 35.4 deg | 65.6 deg | 35.8 deg |
| ss_hot | 185.4 mV | 347.0 mV | 57.3 deg | 30.6 deg | 57.5 deg | 30.7 deg |
| ff_cold | 120.9 mV | 226.0 mV | 67.1 deg | 36.7 deg | 70.2 deg | 38.8 deg |
| sf_hot | 189.0 mV | 352.2 mV | 57.8 deg | 30.9 deg | 58.0 deg | 31.0 deg |
| fs_cold | 117.2 mV | 219.6 mV | 59.8 deg | 32.1 deg | 67.2 deg | 36.7 deg |

Both faults are predicted to be caught at every corner: W/2 exceeds 200 mV, and C_C/4 falls under 45 deg.

## Known limits

- ngspice applies no temperature coefficient to the body of res_xhigh_po, whose resistance is an expression
  of node voltages. The divider therefore draws 4.39 uA at ss_hot and 5.94 uA at ff_cold, set by res high and
  low alone. signoff runs the same ngspice, so the sizer uses these values as they are.
- The A2 model and the EA's output resistance come from the tables at each node's own bias. Neither has been
  held to a simulation of the whole block yet.
- ngspice's operating point of the whole block can land in a state that no circuit can hold. Scratch decks
  run outside the project (tt, VIN 3.3 V, commit c303501) found VOUT at 3.35 V with GATE near 0 V and FB at
  122 V at 0 A, although FB is the tap of a resistor divider from VOUT. With a nodeset of GATE, VOUT and FB
  every load from 0 to 2 mA regulated at 1.7994 to 1.7997 V. A loop-gain deck at 2 mA, with its source
  between VOUT and SENSE and GATE's nodeset at 2.0 V, still gave VOUT 3.20 V and FB at -136 V after dynamic
  gmin stepping, while `.option gminsteps=0` (source stepping) or
  `.option noopiter` gave 1.7994 V. The cause is not found. Each bench of the block must check that its
  operating point regulates before it measures.
