* ground-current stand-in on resistors
* A test circuit only: r_supply and the divider draw as much as the bias input at VIN = vdd_case.
.param vout_nominal = 1.8 vdd_case = 3.3
.param r_supply = 6.6meg r_divider = 3.6meg r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* supply current to VSS
RSUPPLY VIN VSS {r_supply}

* VOUT held from VIN, divider to VSS
BPASS VIN VOUT V = V(VIN, VSS) - {vout_nominal}
RDIVIDER SENSE VSS {r_divider}

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
