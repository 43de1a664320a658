* loop network with the pass device in triode, gm_pass R_OUT = 0.3

* A test circuit only: the sizer's nodal network at VIN 2.0 V and 2 mA, made of G, R and C elements. The EA's
* poles, in rad/s, sit near the UGF, so that either doubled moves T, the UGF and the PM past their tolerances.
.param gm_ea = 57u r_up_ea = 20meg r_down_ea = 20meg
.param p_fold_ea = 1meg p_mirror_ea = 500k
.param gm_pass = 2.4m gds_pass = 7.99722m c_gs = 0.23p c_gd = 0.13p
.param c_c = 10p r_c1 = 80k r_var = 1.2k r_c2 = 3.5k
.param c_l = 100p r_1 = 240k r_2 = 120k c_ff = 0.3p c_fb = 0.2p

.subckt network VOUT SENSE GATE
* divider, with C_FF across R1 and the EA's input capacitance at FB
R1 SENSE FB {r_1}
R2 FB 0 {r_2}
CFF SENSE FB {c_ff}
CFB FB 0 {c_fb}

* error amplifier into GATE: FB through the folding pole to NX, on through the mirror's pole to NY, half of gm_ea
* from each, and both parts of its output resistance to AC ground
GFOLD 0 NX FB 0 100u
RFOLD NX 0 10k
CFOLD NX 0 {100u/p_fold_ea}
GMIRROR 0 NY NX 0 100u
RMIRROR NY 0 10k
CMIRROR NY 0 {100u/p_mirror_ea}
GEA 0 GATE NX 0 {gm_ea/2}
GEAMIRROR 0 GATE NY 0 {gm_ea/2}
REAUP GATE 0 {r_up_ea}
READOWN GATE 0 {r_down_ea}

* pass device, its source at AC ground
GPASS 0 VOUT 0 GATE {gm_pass}
RDS VOUT 0 {1/gds_pass}
CGS GATE 0 {c_gs}
CGD GATE VOUT {c_gd}

* Miller branch
CC GATE NCC {c_c}
RC1 NCC NRC {r_c1}
RVAR NCC NRC {r_var}
RC2 NRC VOUT {r_c2}

* load
CL VOUT 0 {c_l}
.ends network
