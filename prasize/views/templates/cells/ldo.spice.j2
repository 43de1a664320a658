{% import "cells/macros.j2" as x with context -%}
{{ x.header("ldo", "LDO with variable Miller series resistance") }}
* SENSE is the divider's top; join it to VOUT at the load.

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
XPASS VIN GATE VOUT VSS ldo_pass
XEA VIN VREF FB GATE IBIAS BP BPC BNC VSS ldo_ea
XCOMP VOUT NRC NCC GATE VCTRL VSS ldo_comp
XCTRL VIN VREF GATE VREF_GATE VCTRL IBIAS BP BPC BNC VSS ldo_ctrl
XDIV SENSE FB VSS ldo_div
XBIAS VIN IBIAS BP BPC BNC GATE VSS ldo_bias
XCLOAD VOUT VSS ldo_cload
.ends ldo
