* resistor and capacitor stand-in for the noise bench
* A test circuit only: one resistor and a capacitor across it from VOUT to ground, held at VOUT's nominal
* value by an ideal current. The pole lies inside the band.
.param r_load = 100k c_load = 318p
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* resistor and capacitor under test
RLOAD VOUT VSS {r_load}
CLOAD VOUT VSS {c_load}
IHOLD VSS VOUT {vout_nominal/r_load}

* sink the bias current without noise
VIBIAS IBIAS VSS 0
.ends ldo
