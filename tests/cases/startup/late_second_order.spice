* second-order stand-in for the late-bias start-up bench
* A test circuit only: three times VREF drives the load capacitor through R and L, so VOUT rings up when
* VREF arrives.
.param r_series = 159.2 l_series = 253.3u c_load = 10n
.param vref_gain = 3

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* follow VREF
EDRIVE DRIVE VSS VREF VSS {vref_gain}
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
