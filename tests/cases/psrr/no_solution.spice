* supply-rejection stand-in without an operating point
* A test circuit only: NSTUCK takes 1 + V^2 from VSS and returns nothing, so no real voltage solves it.
.param r_in = 1k r_hold = 20 v_hold = 1.8 r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* divide VIN onto a held VOUT
RIN VIN VOUT {r_in}
RHOLD VOUT HOLD {r_hold}
VHOLD HOLD VSS {v_hold}

* feed a node that nothing drains
BSTUCK VSS NSTUCK I = 1 + V(NSTUCK, VSS)*V(NSTUCK, VSS)

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
