* gm stage with a Miller branch, zero in the right half-plane
* A test circuit only: R_C below 1/gm_pass, so the branch's zero lies in the right half-plane.
.param gm_ea = 100u r_ea = 10meg c_ea = 4n
.param gm_pass = 1m r_out = 100k c_load = 100p
.param r_top = 24k r_bottom = 12k
.param c_gd = 0.1p c_c = 10p r_c = 500
.param vout_nominal = 1.8 gate_bias = 1.0

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* divider
RTOP SENSE FB {r_top}
RBOTTOM FB VSS {r_bottom}

* error amplifier into GATE
GEA VSS GATE FB VREF {gm_ea}
REA GATE BIAS {r_ea}
CEA GATE VSS {c_ea}
VBIAS BIAS VSS {gate_bias}

* pass stage with its Miller branch, R_C on the VOUT side
GPASS VSS VOUT BIAS GATE {gm_pass}
IPASS VSS VOUT {vout_nominal/r_out + vout_nominal/(r_top + r_bottom)}
ROUT VOUT VSS {r_out}
CLOAD VOUT VSS {c_load}
CGD GATE VOUT {c_gd}
CC GATE NCC {c_c}
RC NCC VOUT {r_c}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg

* control nodes that the deck reads
RVCTRL VCTRL VSS 1meg
RVREFGATE VREF_GATE VSS 1meg
.ends ldo
