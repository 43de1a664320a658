* second-order stand-in for the step bench
* A test circuit only: VOUT falls from its nominal value by the load current through R_DROP, filtered by
* a series RLC that rings.
.param r_drop = 50
.param r_filter = 23.87 l_filter = 158.3u c_filter = 100n
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* sense the load current
VNOMINAL NOMINAL VSS {vout_nominal}
EOUT FORCED NOMINAL FILTERED VSS -1
VSENSE FORCED VOUT 0
FDROP VSS DROP VSENSE 1
RDROP DROP VSS {r_drop}

* filter the drop
EFILTER INPUT VSS DROP VSS 1
RFILTER INPUT MID {r_filter}
LFILTER MID FILTERED {l_filter}
CFILTER FILTERED VSS {c_filter}

* pins with nothing else on them
RVIN VIN VSS 1meg
RIBIAS IBIAS VSS 1meg

* control nodes that the deck reads
RGATE GATE VSS 1meg
RVCTRL VCTRL VSS 1meg
RVREFGATE VREF_GATE VSS 1meg
.ends ldo
