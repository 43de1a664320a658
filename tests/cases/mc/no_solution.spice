* output stand-in without an operating point
* A test circuit only: NSTUCK takes 1 + V^2 from VSS and returns nothing, so no real voltage solves it.
.param gain = 1k r_out = 1k r_top = 120k r_bottom = 59k r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* amplify VREF against the divider's tap
EAMP DRIVE VSS VREF FB {gain}
ROUT DRIVE VOUT {r_out}
RTOP SENSE FB {r_top}
RBOTTOM FB VSS {r_bottom}

* feed a node that nothing drains
BSTUCK VSS NSTUCK I = 1 + V(NSTUCK, VSS)*V(NSTUCK, VSS)

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
