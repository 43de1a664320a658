* divider: feedback divider of three resistor units, a test cell of the xschem views

.subckt divider SENSE FB VSS
XR1_1 SENSE R1_1 VSS sky130_fd_pr__res_high_po_0p35 L=35 mult=1 m=1
XR1_2 R1_1 FB VSS sky130_fd_pr__res_high_po_0p35 L=35 mult=1 m=1
XR1_3 FB VSS VSS sky130_fd_pr__res_high_po_0p35 L=17.5 mult=2 m=2
.ends divider
