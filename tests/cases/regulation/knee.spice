* regulation stand-in with a soft dropout knee
* A test circuit only: VOUT = vout_nominal + k (VIN - vin_center) - a_knee exp(-(VIN - v_knee)/v_t) - I_load r_out.
.param vout_nominal = 1.8 k = 2m vin_center = 3
.param a_knee = 1 v_knee = 1.53 v_t = 100m
.param r_out = 2 r_bias = 100k

* solve tightly, so that the 5 mV steps of the dropout sweep each land on the closed form
.option reltol=1e-7

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* unloaded output, VIN's function
BOPEN OPEN VSS V = {vout_nominal} + {k}*(V(VIN, VSS) - {vin_center}) - {a_knee}*exp(-(V(VIN, VSS) - {v_knee})/{v_t})

* pass stage from VIN through r_out
BPASS VIN VOUT I = (V(OPEN, VSS) - V(VOUT, VSS))/{r_out}

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
