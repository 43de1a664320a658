* RC stand-in for the start-up benches
* A test circuit only: a source stepped at the ramp's start charges the load capacitor through a resistor.
.param r_charge = 1k c_load = 10n
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* step the source above VOUT by R_CHARGE iload
* A resistive load of VOUT/iload then leaves VOUT at its nominal value.
VSTEP DRIVE VSS PWL(0 0 1n {vout_nominal + r_charge*iload})
RCHARGE DRIVE VOUT {r_charge}
CLOAD VOUT VSS {c_load}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg

* control nodes that the deck reads
RGATE GATE VSS 1meg
RVCTRL VCTRL VSS 1meg
RVREFGATE VREF_GATE VSS 1meg
.ends ldo
