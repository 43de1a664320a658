{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_pass", "PMOS pass device") }}
* Pins: VIN source and n-well; GATE; VOUT drain; VSS the guard ring's outer p-tap.

.subckt ldo_pass VIN GATE VOUT VSS
{{ x.mos("M1", "VOUT", "GATE", "VIN", "VIN", c.M1) }}
.ends ldo_pass
