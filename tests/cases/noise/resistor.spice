* resistor stand-in for the noise bench
* A test circuit only: one resistor from VOUT to ground, held at VOUT's nominal value by an ideal current.
.param r_load = 100k
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* resistor under test
RLOAD VOUT VSS {r_load}
IHOLD VSS VOUT {vout_nominal/r_load}

* sink the bias current without noise
VIBIAS IBIAS VSS 0
.ends ldo
