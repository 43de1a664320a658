* resistor stand-in for the noise bench, 4.5% above resistor.spice
* A test circuit only: one resistor from VOUT to ground, held at VOUT's nominal value by an ideal current.
* Its noise lies 2.2% above that of resistor.spice, just outside the known answer's bound.
.param r_load = 104.5k
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* resistor under test
RLOAD VOUT VSS {r_load}
IHOLD VSS VOUT {vout_nominal/r_load}

* sink the bias current without noise
VIBIAS IBIAS VSS 0
.ends ldo
