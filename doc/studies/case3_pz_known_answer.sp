Case 3 study: ngspice pz on a circuit with a known answer (no kit models)
* The pass device replaced by its small-signal model at 0 A, tt 27 C, VIN 3.6 V, from
* case3_z1_tt.sp (R_C 20 kOhm): gm = 95.7234 uS, gate-to-drain transcapacitance Cx = 72.03 fF.
* Known answer: the zeros of v(VOUT)/v(GATE) are the roots of
*   s^2*Cx*R_C*C_C + s*(C_C + Cx - gm*R_C*C_C) - gm = 0.
* Run from the repository root:
*   ngspice -b doc/studies/case3_pz_known_answer.sp

VG gate 0 dc 0 ac 1
* The PMOS drain current falls as GATE rises: gm*v(GATE) flows out of VOUT.
GPASS vout 0 gate 0 95.7234u
CX gate vout 72.03f
RDIV vout 0 360k
CL vout 0 100p
CC gate ncc 2p
RC ncc vout 20k

.control
set num_threads=1
pz gate 0 vout 0 vol zer
let z_a = zero(1)
let z_b = zero(2)
if mag(z_b) < mag(z_a)
  let z_a = zero(2)
  let z_b = zero(1)
end
let p2 = 72.03f*20k*2p
let p1 = 2p + 72.03f - 95.7234u*20k*2p
let p0 = -95.7234u
let disc = sqrt(p1*p1 - 4*p2*p0)
let zk_a = (-p1 + disc)/(2*p2)
let zk_b = (-p1 - disc)/(2*p2)
if abs(zk_b) < abs(zk_a)
  let zk_a = (-p1 - disc)/(2*p2)
  let zk_b = (-p1 + disc)/(2*p2)
end
let z1_pz_re_hz = real(z_a)/(2*pi)
let z2_pz_re_hz = real(z_b)/(2*pi)
let z1_known_re_hz = zk_a/(2*pi)
let z2_known_re_hz = zk_b/(2*pi)
echo "z1_pz_re_hz = $&z1_pz_re_hz"
echo "z1_known_re_hz = $&z1_known_re_hz"
echo "z2_pz_re_hz = $&z2_pz_re_hz"
echo "z2_known_re_hz = $&z2_known_re_hz"
.endc
.end
