{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_div", "feedback divider from equal units, with its lead capacitor") }}

.subckt ldo_div SENSE FB VSS
{{ x.res("R1", "SENSE", "FB", "VSS", c.R1) -}}
{{ x.res("R2", "FB", "VSS", "VSS", c.R2) -}}
* lead across R1
{{ x.cap("CFF", "FB", "SENSE", c.CFF) }}
.ends ldo_div
