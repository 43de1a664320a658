* RC stand-in for the step bench
* A test circuit only: VOUT falls from its nominal value by the load current through R_DROP in parallel
* with C_DROP, and the control nodes carry sines.
.param r_drop = 50 c_drop = 800n
.param vout_nominal = 1.8
.param amplitude_vctrl = 3m amplitude_vref_gate = 1m sine_hz = 1meg

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* drop VOUT by the filtered load current
VNOMINAL NOMINAL VSS {vout_nominal}
EOUT FORCED NOMINAL DROP VSS -1
VSENSE FORCED VOUT 0
FDROP VSS DROP VSENSE 1
RDROP DROP VSS {r_drop}
CDROP DROP VSS {c_drop}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg
RGATE GATE VSS 1meg

* swing the control nodes
VCTRLSINE VCTRL VSS SIN(1 {amplitude_vctrl} {sine_hz})
VREFGATESINE VREF_GATE VSS SIN(1.3 {amplitude_vref_gate} {sine_hz})
.ends ldo
