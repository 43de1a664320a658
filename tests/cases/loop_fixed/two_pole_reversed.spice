* two-pole stand-in for the fixed-R_C loop bench, feedback reversed above VIN 3 V
.param gm_ea = 100u r_ea = 10meg c_ea = 4n
.param gm_pass = 1m r_out = 100k c_load = 100p
.param r_top = 24k r_bottom = 12k
.param vout_nominal = 1.8 gate_bias = 1.0

.subckt ldo_fixed_rc VIN VOUT SENSE VREF IBIAS VSS
* divider
RTOP SENSE FB {r_top}
RBOTTOM FB VSS {r_bottom}

* error amplifier into GATE
* Reverse the feedback above VIN 3 V, so that the runs there fail as a broken loop would.
GEA VSS GATE FB VREF {gm_ea * (1 - 2 * (vdd > 3))}
REA GATE BIAS {r_ea}
CEA GATE VSS {c_ea}
VBIAS BIAS VSS {gate_bias}

* pass stage: the current that holds VOUT nominal, plus gm_pass times the gate's fall
GPASS VSS VOUT BIAS GATE {gm_pass}
IPASS VSS VOUT {vout_nominal/r_out + vout_nominal/(r_top + r_bottom)}
ROUT VOUT VSS {r_out}
CLOAD VOUT VSS {c_load}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg
.ends ldo_fixed_rc
