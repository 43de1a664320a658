* supply-rejection stand-in on a resistive divider
* A test circuit only: VOUT follows VIN by r_hold/(r_in + r_hold) at every frequency.
.param r_in = 1k r_hold = 20 v_hold = 1.8 r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* divide VIN onto a held VOUT
RIN VIN VOUT {r_in}
RHOLD VOUT HOLD {r_hold}
VHOLD HOLD VSS {v_hold}

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
