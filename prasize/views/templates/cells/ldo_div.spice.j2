{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_div", "feedback divider from equal units") }}

.subckt ldo_div SENSE FB VSS
{{ x.res("R1", "SENSE", "FB", "VSS", c.R1) -}}
{{ x.res("R2", "FB", "VSS", "VSS", c.R2) -}}
.ends ldo_div
