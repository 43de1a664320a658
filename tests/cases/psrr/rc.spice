* supply-rejection stand-in on an RC network
* A test circuit only: v(VOUT)/v(VIN) = s r_hold c_in/(1 + s r_hold (c_in + c_out)).
.param r_hold = 1 c_in = 20n c_out = 620n v_hold = 1.8 r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* couple VIN onto a held VOUT
CIN VIN VOUT {c_in}
COUT VOUT VSS {c_out}
RHOLD VOUT HOLD {r_hold}
VHOLD HOLD VSS {v_hold}

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
