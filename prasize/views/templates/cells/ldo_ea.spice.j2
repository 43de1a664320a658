{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_ea", "PMOS-input folded-cascode error amplifier") }}

.subckt ldo_ea VIN VREF FB GATE IBIAS BP BPC BNC SS VSS
* tail and input pair
* The pair sits in its own n-well tied to its sources, so its threshold carries no body effect.
{{ x.mos("MTAIL", "TAIL", "BP", "VIN", "VIN", c.MTAIL) }}
{{ x.mos("MIN1", "X1", "FB", "TAIL", "TAIL", c.MIN1) }}
{{ x.mos("MIN2", "X2", "VREF", "TAIL", "TAIL", c.MIN2) }}

* follow SS while it lies under VREF
{{ x.mos("MSS", "X2", "SS", "TAIL", "TAIL", c.MSS) }}

* fold into the sinks
{{ x.mos("MS1", "X1", "IBIAS", "VSS", "VSS", c.MS1) }}
{{ x.mos("MS2", "X2", "IBIAS", "VSS", "VSS", c.MS2) }}
{{ x.mos("MC1", "Y1", "BNC", "X1", "VSS", c.MC1) }}
{{ x.mos("MC2", "GATE", "BNC", "X2", "VSS", c.MC2) }}

* mirror on top
{{ x.mos("MT1", "Z1", "Y1", "VIN", "VIN", c.MT1) }}
{{ x.mos("MT2", "Z2", "Y1", "VIN", "VIN", c.MT2) }}
{{ x.mos("MTC1", "Y1", "BPC", "Z1", "VIN", c.MTC1) }}
{{ x.mos("MTC2", "GATE", "BPC", "Z2", "VIN", c.MTC2) }}
.ends ldo_ea
