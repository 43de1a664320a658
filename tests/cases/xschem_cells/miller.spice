* miller: Miller capacitor with its series resistor, a test cell of the xschem views

.subckt miller GATE OUT VSS
XCC NCC GATE sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=3 m=3
XRZ OUT NCC VSS sky130_fd_pr__res_high_po_0p35 L=8.75 mult=1 m=1
.ends miller
