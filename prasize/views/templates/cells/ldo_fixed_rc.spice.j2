{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo_fixed_rc", "comparison LDO with R_C fixed at R_C1 + R_C2") }}
* No M_P2 and no control loop; every other cell is the LDO's own.

.subckt ldo_fixed_rc VIN VOUT SENSE VREF IBIAS VSS
XPASS VIN GATE VOUT VSS ldo_pass
XEA VIN VREF FB GATE IBIAS BP BPC BNC SS VSS ldo_ea
XDIV SENSE FB VSS ldo_div
XBIAS VIN IBIAS BP BPC BNC GATE SS VSS ldo_bias
XCLOAD VOUT VSS ldo_cload

* fix R_C
{{ x.res("RC2", "VOUT", "NRC", "VSS", comp.RC2) -}}
{{ x.res("RC1", "NRC", "NCC", "VSS", comp.RC1) -}}
{{ x.cap("CC", "GATE", "NCC", comp.CC) }}
.ends ldo_fixed_rc
