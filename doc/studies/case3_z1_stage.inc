* Case 3 study body: the pass stage with its Miller branch, GATE driven by an ideal voltage source.
* Included by case3_z1_tt.sp and case3_z1_ss_hot.sp, which set the model corner and temperature.
* Why a voltage source at GATE: the zero of GATE -> VOUT is the zero of the transadmittance
* Y21 = -gm + s*Cx + s*C_C/(1 + s*R_C*C_C) (Cx: the device's gate-to-drain transcapacitance);
* a current drive with any EA output resistance has the same numerator, and the voltage drive
* keeps the EA's pole out of the pz answer.
* Signs: a zero's location s is printed as its real part in Hz (name ending _re_hz); negative is
* the left half-plane. Frequencies without a sign (z_rc_cc_hz, z1_bench_hz) end in _hz.

.include netlist/sky130/ldo_pass.spice

* Sources: VIN, and GATE set in the control block so that the pass device carries the
* divider current (VOUT = 1.8 V across 360 kOhm: 5 uA).
VIN vin 0 3.6
VG gate 0 dc 2.5 ac 1

XPASS vin gate vout 0 ldo_pass
* Divider as one ideal resistor, 100 pF load: study stand-ins, not the block's cells.
RDIV vout 0 360k
CL vout 0 100p
* Compensation branch GATE - C_C - NCC - R_C - VOUT.
CC gate ncc 2p
RC ncc vout 20k

.control
set num_threads=1
* Results are kept in shell variables (set): vectors stay with the plot that made them.
set cc_f = 2e-12
foreach vin_v 3.6 2.0
  alter VIN dc = $vin_v
  * Bias: GATE where VOUT = 1.8 V, from a 0.2 mV sweep (C_C blocks DC: R_C does not move it).
  let vg_lo = $vin_v - 1.6
  let vg_hi = $vin_v - 0.4
  dc VG $&vg_lo $&vg_hi 0.2m
  meas dc vg_bias find v(gate) when v(vout)=1.8
  alter VG dc = $&vg_bias
  op
  set vg_bias_v = "$&v(gate)"
  set vout_op_v = "$&v(vout)"
  let id_ua = 1e6*@m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
  let gm_s = @m.xpass.xm1.msky130_fd_pr__pfet_g5v0d10v5[gm]
  set id_pass_ua = "$&id_ua"
  set gm_s = "$&gm_s"
  foreach rc_ohm 20e3 5e3
    alter RC = $rc_ohm
    * The z1 bench: where |v(VOUT,NCC)| = |v(NCC,GATE)|.
    ac dec 200 10k 1g
    let d_rc = mag(v(vout)-v(ncc)) - mag(v(ncc)-v(gate))
    meas ac z1_bench_hz when d_rc=0
    set z1_bench_hz = "$&z1_bench_hz"
    * Pole-zero analysis of v(VOUT)/v(GATE). This circuit gives six zeros: the one of least
    * magnitude is the stage's zero, the next the Cx feedforward zero; the other four (above
    * 1e12 rad/s) come from the model's body resistor network.
    pz gate 0 vout 0 vol zer
    let z_main = zero(1)
    let z_next = zero(1)
    foreach k 2 3 4 5 6
      let zk = zero($k)
      if mag(zk) < mag(z_main)
        let z_next = z_main
        let z_main = zk
      else
        if mag(zk) < mag(z_next)
          let z_next = zk
        end
      end
    end
    let z1_pz_re_hz = real(z_main)/(2*pi)
    let z1_pz_im_hz = imag(z_main)/(2*pi)
    let z2_pz_re_hz = real(z_next)/(2*pi)
    set z1_pz_re_hz = "$&z1_pz_re_hz"
    set z1_pz_im_hz = "$&z1_pz_im_hz"
    set z2_pz_re_hz = "$&z2_pz_re_hz"
    * AC fit, independent of pz: VOUT shorted to AC by 1 F (DC unchanged), the current into
    * VOUT is Y21*v(GATE). N = Y21*(1 + s*R_C*C_C) = n0 + n1*s + n2*s^2: n0 and n1 from 10 kHz,
    * n2 from the real part at 20 MHz; the zero is N's root of least magnitude.
    alter CL = 1
    ac lin 1 10k 10k
    let w = 2*pi*frequency
    let n_fit = v(vout)*(1/360e3 + j(w)*1)*(1 + j(w)*$rc_ohm*$cc_f)
    let n0 = real(n_fit)
    let n1 = imag(n_fit)/w
    set n0 = "$&n0"
    set n1 = "$&n1"
    ac lin 1 20meg 20meg
    let w = 2*pi*frequency
    let n_fit = v(vout)*(1/360e3 + j(w)*1)*(1 + j(w)*$rc_ohm*$cc_f)
    let n0 = $n0
    let n1 = $n1
    let n2 = (n0 - real(n_fit))/(w*w)
    let disc = sqrt(n1*n1 - 4*n2*n0)
    let root_a = (-n1 + disc)/(2*n2)
    let root_b = (-n1 - disc)/(2*n2)
    let z1_fit = root_a
    if abs(root_b) < abs(root_a)
      let z1_fit = root_b
    end
    let z1_fit_hz = z1_fit/(2*pi)
    let gm_ac_us = -1e6*n0
    let cx_fit_ff = 1e15*n2/($rc_ohm*$cc_f)
    alter CL = 100p
    let gm_us = 1e6*$gm_s
    let inv_gm_kohm = 1e-3/$gm_s
    let rc_kohm = 1e-3*$rc_ohm
    let z_rc_cc_hz = 1/(2*pi*$rc_ohm*$cc_f)
    * The review's expression, as a location: s = -1/((R_C - 1/gm)*C_C).
    let z1_formula_re_hz = -1/(2*pi*($rc_ohm - 1/$gm_s)*$cc_f)
    let z1_pz_over_bench = abs($z1_pz_re_hz)/$z1_bench_hz
    echo "vin_v = $vin_v"
    echo "rc_kohm = $&rc_kohm"
    echo "vgate_bias_v = $vg_bias_v"
    echo "vout_op_v = $vout_op_v"
    echo "id_pass_ua = $id_pass_ua"
    echo "gm_pass_us = $&gm_us"
    echo "gm_pass_ac_us = $&gm_ac_us"
    echo "inv_gm_pass_kohm = $&inv_gm_kohm"
    echo "z_rc_cc_hz = $&z_rc_cc_hz"
    echo "z1_formula_re_hz = $&z1_formula_re_hz"
    echo "z1_bench_hz = $z1_bench_hz"
    echo "z1_pz_re_hz = $z1_pz_re_hz"
    echo "z1_pz_im_hz = $z1_pz_im_hz"
    echo "z2_pz_re_hz = $z2_pz_re_hz"
    echo "z1_ac_fit_re_hz = $&z1_fit_hz"
    echo "cx_ac_fit_ff = $&cx_fit_ff"
    echo "z1_pz_over_bench = $&z1_pz_over_bench"
  end
end
.endc
