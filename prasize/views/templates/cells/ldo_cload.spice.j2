{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_cload", "on-chip load capacitor") }}

.subckt ldo_cload VOUT VSS
{{ x.cap("CL", "VOUT", "VSS", c.CL) }}
.ends ldo_cload
