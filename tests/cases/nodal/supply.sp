* nodal network with VIN as a source

* A test circuit only: the sizer's nodal network with the loop closed, made of G, R and C elements. Each
* term that VIN drives moves the figure at 100 kHz by more than 0.5 dB when doubled or negated. C_FF and C_FB,
* near the design's, move it by under 0.5 dB, and VOUT/VIN over the band by more than 1e-5. The EA's poles, in
* rad/s, sit far under the design's, near 100 kHz, so that either doubled moves the figure by more than 0.5 dB.
.param gm_ea = 57u r_up_ea = 200k r_down_ea = 300k
.param p_fold_ea = 1.2meg p_mirror_ea = 600k
.param gm_pass = 7.4m gds_pass = 1.5m c_gs = 4p c_gd = 0.05p
.param c_c = 10p r_c1 = 5k r_var = 5k r_c2 = 100
.param c_l = 100p r_1 = 240k r_2 = 120k c_ff = 0.3p c_fb = 0.2p

* drive VIN
VSUP VIN 0 dc 0 ac 1

* divider, with C_FF across R1 and the EA's input capacitance at FB
R1 VOUT FB {r_1}
R2 FB 0 {r_2}
CFF VOUT FB {c_ff}
CFB FB 0 {c_fb}

* error amplifier into GATE: FB through the folding pole to NX, on through the mirror's pole to NY, half of gm_ea
* from each; its output resistance split between VIN and VSS
GFOLD 0 NX FB 0 100u
RFOLD NX 0 10k
CFOLD NX 0 {100u/p_fold_ea}
GMIRROR 0 NY NX 0 100u
RMIRROR NY 0 10k
CMIRROR NY 0 {100u/p_mirror_ea}
GEA 0 GATE NX 0 {gm_ea/2}
GEAMIRROR 0 GATE NY 0 {gm_ea/2}
REAUP GATE VIN {r_up_ea}
READOWN GATE 0 {r_down_ea}

* pass device with its source and body at VIN
GPASS VIN VOUT VIN GATE {gm_pass}
RDS VOUT VIN {1/gds_pass}
CGS GATE VIN {c_gs}
CGD GATE VOUT {c_gd}

* Miller branch
CC GATE NCC {c_c}
RC1 NCC NRC {r_c1}
RVAR NCC NRC {r_var}
RC2 NRC VOUT {r_c2}

* load
CL VOUT 0 {c_l}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* sweep VIN
ac dec 100 1 1e9
wrdata supply.txt v(vout) v(vin)
.endc
.end
