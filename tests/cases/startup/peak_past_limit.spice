* second-order stand-in whose start-up peak lies just past VOUT + 10%
* A test circuit only: a source stepped at the ramp's start drives the load capacitor through R and L,
* damped so that VOUT peaks at about 1.982 V against the startup_peak limit of 1.98 V.
.param r_series = 187.6 l_series = 253.3u c_load = 10n
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* step the source
VSTEP DRIVE VSS PWL(0 0 1n {vout_nominal})
RSERIES DRIVE MID {r_series}
LSERIES MID VOUT {l_series}
CLOAD VOUT VSS {c_load}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg

* control nodes that the deck reads
RGATE GATE VSS 1meg
RVCTRL VCTRL VSS 1meg
RVREFGATE VREF_GATE VSS 1meg
.ends ldo
