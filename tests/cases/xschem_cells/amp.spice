* amp: differential pair with a mirror load, a test cell of the xschem views
* Every MOS kind of the kit, with fingers and multipliers.

.subckt amp VIN INP INN OUT BP IBIAS VSS
XMTAIL TAIL BP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=4 nf=1 m=8
XMP1 X1 INN TAIL VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=2 m=4
XMP2 OUT INP TAIL VIN sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=2 m=4
XMN1 X1 X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3 L=2 nf=1 m=2
XMN2 OUT X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ W=3 L=2 nf=1 m=2
XMS1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=4 nf=1 m=16
.ends amp
