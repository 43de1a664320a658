{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_bias", "bias mirrors, start-up hold and soft start") }}

.subckt ldo_bias VIN IBIAS BP BPC BNC GATE SS VSS
* mirror IBIAS
{{ x.mos("MN0", "IBIAS", "IBIAS", "VSS", "VSS", c.MN0) }}

* make BP
{{ x.mos("MN1", "BP", "IBIAS", "VSS", "VSS", c.MN1) }}
{{ x.mos("MP0", "BP", "BP", "VIN", "VIN", c.MP0) }}

* make BNC
{{ x.mos("MP1", "BNC", "BP", "VIN", "VIN", c.MP1) }}
{{ x.res("RBN", "BNC", "QN", "VSS", c.RBN) -}}
{{ x.mos("MN3", "QN", "QN", "VSS", "VSS", c.MN3) }}

* make BPC
{{ x.mos("MP3", "QP", "QP", "VIN", "VIN", c.MP3) }}
{{ x.res("RBP", "QP", "BPC", "VSS", c.RBP) -}}
{{ x.mos("MN2", "BPC", "IBIAS", "VSS", "VSS", c.MN2) }}

* hold GATE at VIN until IBIAS flows
* While the mirror carries no current, RS pulls SU low and MPH holds the pass device off.
{{ x.mos("MPS", "SU", "BP", "VIN", "VIN", c.MPS) }}
{{ x.res("RS", "SU", "VSS", "VSS", c.RS) -}}
{{ x.mos("MPH", "GATE", "SU", "VIN", "VIN", c.MPH) }}

* ramp SS for the soft start
{{ x.mos("MPSS", "SS", "BP", "VIN", "VIN", c.MPSS) }}
{{ x.res("RSS", "SS", "VSS", "VSS", c.RSS) -}}
{{ x.cap("CSS", "SS", "VSS", c.CSS) }}
.ends ldo_bias
