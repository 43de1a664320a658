* negative-noise stand-in for the noise bench
* A test circuit only: a resistor from VOUT to ground and a negative resistor across it. ngspice gives
* the negative resistor negative thermal noise, as the kit gives a fully-on nfet_g5v0d10v5.
.param r_load = 100k r_negative = -1meg
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* resistor and negative resistor
RLOAD VOUT VSS {r_load}
RNEGATIVE VOUT VSS {r_negative}
IHOLD VSS VOUT {vout_nominal/r_load + vout_nominal/r_negative}

* sink the bias current without noise
VIBIAS IBIAS VSS 0
.ends ldo
