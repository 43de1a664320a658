{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_ctrl", "replica, A1 and A2 driving M_P2's gate") }}

.subckt ldo_ctrl VIN VREF GATE VREF_GATE VCTRL IBIAS BP BPC BNC VSS
* A1: replica tap against VREF
{{ x.mos("AMTAIL", "ATAIL", "BP", "VIN", "VIN", c.AMTAIL) }}
{{ x.mos("AMIN1", "AX1", "FBR", "ATAIL", "ATAIL", c.AMIN1) }}
{{ x.mos("AMIN2", "AX2", "VREF", "ATAIL", "ATAIL", c.AMIN2) }}
{{ x.mos("AMS1", "AX1", "IBIAS", "VSS", "VSS", c.AMS1) }}
{{ x.mos("AMS2", "AX2", "IBIAS", "VSS", "VSS", c.AMS2) }}
{{ x.mos("AMC1", "AY1", "BNC", "AX1", "VSS", c.AMC1) }}
{{ x.mos("AMC2", "VREF_GATE", "BNC", "AX2", "VSS", c.AMC2) }}
{{ x.mos("AMT1", "AZ1", "AY1", "VIN", "VIN", c.AMT1) }}
{{ x.mos("AMT2", "AZ2", "AY1", "VIN", "VIN", c.AMT2) }}
{{ x.mos("AMTC1", "AY1", "BPC", "AZ1", "VIN", c.AMTC1) }}
{{ x.mos("AMTC2", "VREF_GATE", "BPC", "AZ2", "VIN", c.AMTC2) }}

* replica of the pass device at zero load
{{ x.mos("MP1", "REP", "VREF_GATE", "VIN", "VIN", c.MP1) }}
{{ x.res("RREPT", "REP", "FBR", "VSS", c.RREPT) -}}
{{ x.res("RREPB", "FBR", "VSS", "VSS", c.RREPB) -}}

* compensate the replica loop
{{ x.cap("CREP", "VREF_GATE", "NRR", c.CREP) }}
{{ x.res("RREPC", "NRR", "REP", "VSS", c.RREPC) -}}

* A2: degenerated NMOS pair into a PMOS mirror
{{ x.mos("M2INR", "VIN", "VREF_GATE", "S2R", "VSS", c.M2INR) }}
{{ x.mos("M2ING", "D2", "GATE", "S2G", "VSS", c.M2ING) }}
{{ x.mos("M2SR", "S2R", "IBIAS", "VSS", "VSS", c.M2SR) }}
{{ x.mos("M2SG", "S2G", "IBIAS", "VSS", "VSS", c.M2SG) }}
{{ x.res("R2S", "S2R", "S2G", "VSS", c.R2S) -}}
{{ x.mos("M2D", "D2", "D2", "VIN", "VIN", c.M2D) }}
{{ x.mos("M2O", "VCTRL", "D2", "VIN", "VIN", c.M2O) }}
{{ x.res("R2L", "VCTRL", "VSS", "VSS", c.R2L) -}}
.ends ldo_ctrl
