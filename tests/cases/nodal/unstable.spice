* loop network whose phase margin is negative

* A test circuit only: a fast EA, a small C_C and R_C under 1/gm_pass, no C_FF or C_FB, made of G, R and C
* elements. The EA's poles, in rad/s, sit far above the UGF; either doubled moves T and the PM past their
* tolerances, the UGF by under 1%.
.param gm_ea = 10m r_up_ea = 20meg r_down_ea = 20meg
.param p_fold_ea = 2000meg p_mirror_ea = 1000meg
.param gm_pass = 1.5m gds_pass = 104.369u c_gs = 0.18p c_gd = 0.05p
.param c_c = 3p r_c1 = 100 r_var = 100 r_c2 = 1
.param c_l = 100p r_1 = 240k r_2 = 120k c_ff = 0 c_fb = 0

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
