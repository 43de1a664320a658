* two-pole stand-in for the replica loop bench
* A test circuit only: ideal transconductors, resistors and capacitors in place of the block.
.param gm_a1 = 20u r_a1 = 10meg c_a1 = 4n
.param gm_rep = 1m r_rep = 100k c_rep = 100p
.param r_top = 240k r_bottom = 120k r_gate = 120k
.param vout_nominal = 1.8 vref_nominal = 0.6 rep_nominal = 1.8 gate_bias = 1.0

.subckt ldo_cut VIN VOUT SENSE VREF IBIAS VSS FBR FBA
* main loop held by an ideal source
EMAIN VOUT VSS VREF VSS {vout_nominal/vref_nominal}

* A1 from FBA into VREF_GATE
GA1 VSS VREF_GATE FBA VREF {gm_a1}
RA1 VREF_GATE BIAS {r_a1}
CA1 VREF_GATE VSS {c_a1}
VBIAS BIAS VSS {gate_bias}

* replica device: the current that holds REP nominal, plus gm_rep times VREF_GATE's fall
GREP VSS REP BIAS VREF_GATE {gm_rep}
IREP VSS REP {rep_nominal/r_rep + rep_nominal/(r_top + r_bottom)}
RREP REP VSS {r_rep}
CREP REP VSS {c_rep}

* replica divider with its tap FBR
RTOP REP FBR {r_top}
RBOTTOM FBR VSS {r_bottom}

* A1's input load to its reference, so that the current injection counts
RGATE FBA VREF {r_gate}

* pins with nothing else on them
RVIN VIN VSS 1meg
RSENSE SENSE VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends ldo_cut
