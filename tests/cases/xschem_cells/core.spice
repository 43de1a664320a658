* core: the amp, divider and Miller cells with a pass device, a test cell of the xschem views
* The cells take their ports in an order other than core's.

.subckt core VIN VOUT VSS BP IBIAS
XAMP VIN VREF FB GATE BP IBIAS VSS amp
XDIV VOUT FB VSS divider
XCOMP GATE VOUT VSS miller
XM1 VOUT GATE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 nf=1 m=42
.ends core
