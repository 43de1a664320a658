{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_comp", "Miller branch with variable series resistance") }}
* R_C sits on the VOUT side, where M_P2 sees up to VOUT of gate drive.

.subckt ldo_comp VOUT NRC NCC GATE VCTRL VSS
{{ x.res("RC2", "VOUT", "NRC", "VSS", c.RC2) -}}
{{ x.res("RC1", "NRC", "NCC", "VSS", c.RC1) -}}
* M_P2 in its own n-well, tied to its VOUT-side terminal
{{ x.mos("MP2", "NCC", "VCTRL", "NRC", "NRC", c.MP2) }}
{{ x.cap("CC", "GATE", "NCC", c.CC) }}
.ends ldo_comp
