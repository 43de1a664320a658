* Case 1 study body: VIN ramps before IBIAS and VREF; the EA is unbiased.
* Included by case1_startup_tt.sp, case1_startup_ff_cold.sp and case1_startup_sf_hot.sp, which
* set corner and temperature.
* Six copies of one stand-in share the VIN source; they differ only in what holds GATE:
*   a  EA output as 1 GOhm to VSS
*   b  EA output as 10 MOhm to VSS
*   c  EA output as an unbiased PMOS mirror load: pfet_g5v0d10v5 from VIN to GATE, its gate on a
*      diode-connected pfet_g5v0d10v5 that carries no current (the closer to a single-stage EA
*      with an NMOS input pair and a PMOS mirror load, whose output sits on the mirror's drain)
*   fa fb fc  the same three, with GATE held at VIN by 10 kOhm (a switch's on-resistance)
*      until bias arrives; bias never arrives in this window.
* Every copy: ldo_pass; 100 pF VOUT to VSS; the divider as 360 kOhm VOUT to VSS;
* GATE - C_C 2 pF - NCC - R_C 20 kOhm - VOUT. All nodes start at 0 V (VIN is 0 V at t = 0).

.include netlist/sky130/ldo_pass.spice

.subckt startup_standin VIN GATE VOUT
XPASS VIN GATE VOUT 0 ldo_pass
CL VOUT 0 100p
RDIV VOUT 0 360k
CC GATE NCC 2p
RC NCC VOUT 20k
.ends startup_standin

* Sources: VIN 0 to 3.6 V in 10 us; VREF and IBIAS stay at 0 (no EA bias, so no EA sources here).
* The DC value serves the closing operating point only; the transient starts from PWL at t = 0.
VIN vin 0 dc 3.6 PWL(0 0 10u 3.6)

Xa vin gate_a vout_a startup_standin
REA_a gate_a 0 1G

Xb vin gate_b vout_b startup_standin
REA_b gate_b 0 10meg

Xc vin gate_c vout_c startup_standin
XLOAD_c gate_c dio_c vin vin sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=1 m=1
XDIO_c dio_c dio_c vin vin sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=1 m=1

Xfa vin gate_fa vout_fa startup_standin
REA_fa gate_fa 0 1G
RHOLD_fa gate_fa vin 10k

Xfb vin gate_fb vout_fb startup_standin
REA_fb gate_fb 0 10meg
RHOLD_fb gate_fb vin 10k

Xfc vin gate_fc vout_fc startup_standin
XLOAD_fc gate_fc dio_fc vin vin sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=1 m=1
XDIO_fc dio_fc dio_fc vin vin sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 nf=1 m=1
RHOLD_fc gate_fc vin 10k

.control
set num_threads=1
tran 10n 30u
foreach k a b c fa fb fc
  meas tran vout_peak_v_$k max v(vout_$k)
  meas tran vout_end_v_$k find v(vout_$k) at=30u
  meas tran vgate_end_v_$k find v(gate_$k) at=30u
end
* When VOUT first passes 1.8 V (the three copies without the hold only).
foreach k a b c
  meas tran t_vout_1v8_s_$k when v(vout_$k)=1.8 rise=1
end
* Where the copies settle: the DC operating point at VIN 3.6 V, all else as above.
op
foreach k a b c fa fb fc
  let vout_dc = v(vout_$k)
  let vgate_dc = v(gate_$k)
  echo "vout_dc_v_$k = $&vout_dc"
  echo "vgate_dc_v_$k = $&vgate_dc"
end
.endc
