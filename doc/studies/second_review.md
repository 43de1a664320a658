# Second review of the plan: sky130 studies of cases 1 and 3

A second review of the plan, by reading only, raised cases. Two of them are run here as short
ngspice studies on sky130 with the kit's models. Scratch-study decks: ideal sources, ideal R and C,
never part of the block. The pass device is the drawn one, `ldo_pass` (pfet_g5v0d10v5, 40 fingers of
W 6 um, L 0.5 um).
- These figures were made on 2026-12-24 with ldo_pass at 40 fingers (W 240 um), the netlist of commit
  16390a9. `prasize pass-check` has since set 42 fingers (W 252 um); the decks include the netlist as it
  now stands. A rerun of case3_z1_tt.sp at 42 fingers (2026-12-24) gave gm_pass 95.9 uS (95.7 uS at 40)
  and z1_pz_over_bench 2.007 (2.01 at 40); the conclusions stand.

- Simulator: ngspice-45, batch, `set num_threads=1`, one run per deck; each run takes 4 to 6 s on
  this machine.
- Models: `/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice`, the section named per run.
- Every command is run from the repository root; the output goes to the terminal, and no file is
  written.

Decks (doc/studies/):

| deck | holds |
|---|---|
| case1_startup_stage.inc | case 1 circuit and analysis: six copies of the stand-in on one VIN ramp |
| case1_startup_tt.sp, case1_startup_ff_cold.sp, case1_startup_sf_hot.sp | case 1 at tt 27 C, ff -40 C, sf 125 C |
| case3_z1_stage.inc | case 3 circuit and analysis: bias, bench crossing, pz, AC fit |
| case3_z1_tt.sp, case3_z1_ss_hot.sp | case 3 at tt 27 C, ss 125 C |
| case3_pz_known_answer.sp | ngspice pz on a small-signal circuit whose zeros are known in closed form |

## Case 1. VIN up before IBIAS: the pass device turns on and over-volts the load

Claim: no load, all nodes at 0 V, VIN ramps 0 to 3.6 V in 10 us while VREF and IBIAS stay at 0.
The unbiased EA cannot lift GATE; C_C ties GATE to VOUT. Once VIN passes |Vth| the pass device
conducts. VOUT and GATE rise together to about VIN - |Vth| = 2.7 V.

Stand-in, per copy:
- ldo_pass from VIN to VOUT; 100 pF VOUT to VSS; the divider as 360 kOhm VOUT to VSS.
- Compensation branch: GATE - C_C 2 pF - NCC - R_C 20 kOhm - VOUT.
- What holds GATE (the EA's output when unbiased):
  - a: 1 GOhm to VSS.
  - b: 10 MOhm to VSS.
  - c: an unbiased PMOS mirror load. A pfet_g5v0d10v5 (W 6 um, L 1 um) runs from VIN to GATE.
    Its gate sits on a diode-connected pfet_g5v0d10v5 of the same size, which carries no current.
    This copy is the closer one to a single-stage EA with an NMOS input pair and a PMOS mirror
    load, whose output is the mirror's drain.
  - fa, fb, fc: a, b, c, each with GATE held at VIN by 10 kOhm. The 10 kOhm stands for a switch's
    on-resistance. Bias never arrives in the window, so the hold stays on.
- VIN: PWL 0 V at 0 s to 3.6 V at 10 us. Transient 0 to 30 us, 10 ns print step.
- The DC operating point at VIN 3.6 V shows where each copy settles.

Commands:
- `ngspice -b doc/studies/case1_startup_tt.sp` (tt, 27 C)
- `ngspice -b doc/studies/case1_startup_ff_cold.sp` (ff, -40 C)
- `ngspice -b doc/studies/case1_startup_sf_hot.sp` (sf, 125 C). This run was added because the
  peak follows the PMOS |Vth|, and ff -40 C gave the lowest peak of the three.

Results, VOUT peak over 0 to 30 us and V(GATE) at 30 us:

| copy | tt 27 C VOUT peak | tt V(GATE) 30 us | ff -40 C VOUT peak | ff V(GATE) 30 us | sf 125 C VOUT peak | sf V(GATE) 30 us |
|---|---|---|---|---|---|---|
| a, 1 GOhm | 2.735 V at 30 us | 2.764 V | 2.652 V at 30 us | 2.688 V | 2.841 V at 30 us | 2.863 V |
| b, 10 MOhm | 3.600 V at 30 us | 1.351 V | 3.600 V at 30 us | 1.367 V | 3.599 V at 30 us | 1.336 V |
| c, PMOS mirror load | 2.705 V at 18.7 us | 2.767 V | 2.622 V at 17.3 us | 2.690 V | 2.810 V at 20.5 us | 2.866 V |
| fa, fb, fc (GATE held at VIN) | 63.9 mV at 10.1 us | 3.596 to 3.600 V | 63.9 mV at 10.1 us | 3.596 to 3.600 V | 64.0 mV at 10.1 us | 3.596 to 3.600 V |

Time at which VOUT first passes 1.8 V. The VIN value is 0.36 V/us times that time.

| copy | tt 27 C | ff -40 C | sf 125 C |
|---|---|---|---|
| a | 7.75 us (VIN 2.79 V) | 7.94 us (VIN 2.86 V) | 7.53 us (VIN 2.71 V) |
| b | 7.25 us (VIN 2.61 V) | 7.43 us (VIN 2.67 V) | 7.04 us (VIN 2.53 V) |
| c | 7.76 us (VIN 2.79 V) | 7.95 us (VIN 2.86 V) | 7.54 us (VIN 2.71 V) |

DC operating point, VIN 3.6 V:
- a and b: V(GATE) 0 V; VOUT 3.5997 V (tt), 3.5998 V (ff -40 C), 3.5997 V (sf 125 C).
- c: V(GATE) 3.6 V; VOUT 52 uV (tt). The mirror's leakage sets this point. In the window it does not
  show: VOUT_c falls by 4 uV from 18.7 us to 30 us (tt).
- fa, fb, fc: V(GATE) 3.596 to 3.600 V; VOUT 52 uV (tt), 126 to 130 uV (sf 125 C).

How the result depends on the EA stand-in:
- GATE discharges through the EA's resistance with a time constant of at least R_EA times C_C:
  2 ms at 1 GOhm, 20 us at 10 MOhm. These are hand figures, not simulated.
- 1 GOhm: GATE follows VOUT through C_C for the whole window. VOUT is still rising at 30 us,
  VIN - 0.87 V (tt). The DC end point is VOUT = VIN.
- 10 MOhm: GATE falls to 1.35 V by 30 us, and VOUT reaches VIN, 3.600 V, inside the window.
  A lower resistance to VSS is worse, not better.
- PMOS mirror load: the same as 1 GOhm for the window, VOUT 2.62 to 2.81 V. The mirror pulls GATE
  toward VIN only at leakage level, far too slowly to matter before bias arrives.

Fix in principle (GATE held at VIN until bias arrives):
- VOUT peak 63.9 to 64.0 mV at every corner with every EA stand-in, at the end of the ramp.
- That 64 mV is C_C's share of the ramp: 3.6 V x 2 pF / 102 pF = 71 mV, less the divider's
  discharge (hand figure). The pass device stays off.

Conclusion:
- The claim holds. VOUT rises to 2.62 to 2.84 V within 30 us with a high-resistance or PMOS-mirror
  EA output (tt, ff -40 C, sf 125 C). It rises to VIN, 3.60 V, with 10 MOhm to VSS. It passes 1.8 V
  at 7.0 to 7.9 us, while VIN is still ramping (2.53 to 2.86 V).
- "About 2.7 V" is the best case. Any finite path from GATE to VSS ends at VOUT = VIN.
- The coldest corner gives the least over-voltage (ff -40 C, 2.65 V for copy a). The hot corner
  with the fast PMOS gives the most (sf 125 C, 2.84 V).
- Holding GATE at VIN removes the over-voltage: 64 mV peak.

Rule for the part that builds it (ldo_ea with ldo_bias):
- GATE is held at VIN whenever the EA has no bias current. A pull-up switch (pfet_g5v0d10v5 from VIN
  to GATE) is on while the bias mirror carries no current and off once it does. Nothing relies on
  IBIAS arriving before VIN.
- The project's start-up bench also runs VIN before IBIAS (IBIAS delayed past the 10 us ramp) at
  every corner and at VIN 2.0 and 3.6 V, and prints VOUT's peak. The specification's startup row
  (The specification of the LDO with variable Miller series resistance, sky130; row startup) does
  not fix IBIAS's timing, so the bench must choose it.

## Case 3. The z1 bench measures R_C times C_C, not the loop's zero

Claim:
- The zero of the pass stage with its Miller branch is 1/((R_C - 1/gm_pass) C_C), not
  1/(R_C C_C). At 0 A the pass device carries only the 5 uA divider current.
- At 125 C gm_pass is about 105 uS (1/gm_pass 9.5 kOhm), so with R_C 20 kOhm the zero is 1.9 times
  1/(R_C C_C).
- The z1 bench (prasize: architecture, section Benches: the frequency where
  |v(VOUT,NCC)| = |v(NCC,GATE)|) returns 1/(R_C C_C) by construction. It would pass even with R_C
  below 1/gm_pass, where the zero lies in the right half-plane.

Stand-in:
- ldo_pass at VIN 3.6 V and 2.0 V; 360 kOhm VOUT to VSS; 100 pF VOUT to VSS.
- Compensation branch: GATE - C_C 2 pF - NCC - R_C - VOUT; R_C 20 kOhm, then 5 kOhm (below 1/gm).
- GATE is driven by an ideal voltage source, DC plus AC 1 V. The DC value is found by a 0.2 mV DC
  sweep so that VOUT = 1.8 V, that is 5 uA in the pass device.
- Why a voltage drive: the zero of GATE to VOUT is the zero of the transadmittance
  Y21 = -gm + s Cx + s C_C / (1 + s R_C C_C), where Cx is the device's gate-to-drain
  transcapacitance. A current drive with any EA output resistance has the same numerator. The
  voltage drive keeps the EA's pole out of the pz answer.
- Corners: tt 27 C and ss 125 C.

What each run prints:
- gm_pass: from the operating point (`@m...[gm]`). gm_pass_ac_us: the same figure, read from
  -Re(Y21) at 10 kHz.
- z_rc_cc_hz: 1/(2 pi R_C C_C).
- z1_formula_re_hz: the claim's expression as a location, -1/(2 pi (R_C - 1/gm) C_C).
- z1_bench_hz: the z1 bench's crossing in an AC run, 10 kHz to 1 GHz, 200 points per decade.
- z1_pz_re_hz: from `pz gate 0 vout 0 vol zer`. Of the six zeros, the one of least magnitude is the
  stage's zero and the next is Cx's feedforward zero. The other four are above 1e12 rad/s and come
  from the model's body resistor network.
- z1_ac_fit_re_hz: an AC fit that is independent of pz:
  - VOUT is shorted to AC by setting the load capacitor to 1 F; DC is unchanged.
  - The current into VOUT is then Y21 v(GATE).
  - N = Y21 (1 + s R_C C_C) = n0 + n1 s + n2 s^2.
  - n0 and n1 are taken from the complex value at 10 kHz, and n2 from the real part at 20 MHz.
  - The zero is N's root of least magnitude.
- cx_ac_fit_ff: Cx = n2 / (R_C C_C).
- Signs: a name ending in _re_hz is the real part of the zero's location in Hz. Negative means the
  left half-plane; positive means the right half-plane.

Commands:
- `ngspice -b doc/studies/case3_z1_tt.sp` (tt, 27 C)
- `ngspice -b doc/studies/case3_z1_ss_hot.sp` (ss, 125 C)
- `ngspice -b doc/studies/case3_pz_known_answer.sp` (no kit models). It checks ngspice's pz on the
  small-signal equivalent: gm 95.7234 uS, Cx 72.03 fF from the tt run, R_C 20 kOhm. The zeros are
  the roots of s^2 Cx R_C C_C + s (C_C + Cx - gm R_C C_C) - gm = 0. pz gives -8.01026 MHz and
  +105.06 MHz, and the closed form gives -8.01026 MHz and +105.06 MHz.

Operating point, 0 A, pass device at 5.00 uA:

| corner | VIN | V(GATE) | gm_pass (op) | gm_pass (AC) | 1/gm_pass | Cx (AC fit) |
|---|---|---|---|---|---|---|
| tt 27 C | 3.6 V | 2.811 V | 95.72 uS | 95.71 uS | 10.45 kOhm | 72.0 fF |
| tt 27 C | 2.0 V | 1.164 V | 95.84 uS | 95.83 uS | 10.43 kOhm | 76.4 fF |
| ss 125 C | 3.6 V | 2.966 V | 73.70 uS | 73.69 uS | 13.57 kOhm | 71.7 fF |
| ss 125 C | 2.0 V | 1.317 V | 73.95 uS | 73.94 uS | 13.52 kOhm | 76.2 fF |

Zeros, C_C 2 pF. The location is the real part in Hz; negative is the left half-plane. Every pz zero
has imaginary part 0.

| corner | VIN | R_C | 1/(2 pi R_C C_C) | bench crossing | claim's expression | pz zero | AC-fit zero | abs(pz zero) / bench |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 3.6 V | 20 kOhm | 3.979 MHz | 3.979 MHz | -8.330 MHz | -8.011 MHz | -8.011 MHz | 2.01 |
| tt 27 C | 2.0 V | 20 kOhm | 3.979 MHz | 3.979 MHz | -8.318 MHz | -7.984 MHz | -7.984 MHz | 2.01 |
| ss 125 C | 3.6 V | 20 kOhm | 3.979 MHz | 3.979 MHz | -12.37 MHz | -10.93 MHz | -10.93 MHz | 2.75 |
| ss 125 C | 2.0 V | 20 kOhm | 3.979 MHz | 3.979 MHz | -12.29 MHz | -10.81 MHz | -10.81 MHz | 2.72 |
| tt 27 C | 3.6 V | 5 kOhm | 15.92 MHz | 15.92 MHz | +14.61 MHz | +12.98 MHz | +12.98 MHz | 0.82 |
| tt 27 C | 2.0 V | 5 kOhm | 15.92 MHz | 15.92 MHz | +14.65 MHz | +12.92 MHz | +12.92 MHz | 0.81 |
| ss 125 C | 3.6 V | 5 kOhm | 15.92 MHz | 15.92 MHz | +9.287 MHz | +8.541 MHz | +8.541 MHz | 0.54 |
| ss 125 C | 2.0 V | 5 kOhm | 15.92 MHz | 15.92 MHz | +9.337 MHz | +8.542 MHz | +8.542 MHz | 0.54 |

Cx's feedforward zero, second root, R_C 20 kOhm: +105.0 MHz (tt, 3.6 V) and +59.5 MHz (ss 125 C,
3.6 V), both in the right half-plane.

Conclusion:
- The claim holds in kind and is larger in size. At 0 A, ss 125 C, gm_pass is 73.7 uS, not
  105 uS. 1/gm_pass is 13.6 kOhm, and with R_C 20 kOhm the stage's zero is 2.72 to 2.75 times
  1/(R_C C_C). At tt 27 C it is 2.01 times.
- The expression 1/((R_C - 1/gm) C_C) gives the sign. It overstates the zero by 4% (tt) to 13%
  (ss 125 C) because it leaves out Cx (72 to 76 fF). The quadratic with Cx matches pz to 5 digits.
- The bench's crossing equals 1/(2 pi R_C C_C) to 5 digits in every run: 3.979 MHz at 20 kOhm and
  15.92 MHz at 5 kOhm. This holds with a right-half-plane zero at +8.54 to +12.98 MHz (R_C 5 kOhm).
  A prediction of 1/(R_C C_C) then gives z1_ratio 1.00 and passes the specification's row z1_ratio
  (0.6667 to 1.5) with the zero on the wrong side.
- pz and the AC fit agree to 5 digits in all 8 runs.
- With `pz ... vol pz` (poles and zeros), a first scratch run printed "Pole-zero iteration limit
  reached; giving up after 201 trials". With `zer`, no warning was printed.

Rule for the part that builds it (the sizer's prediction and the loop bench):
- The prediction of z1 uses the root of least magnitude of
  s^2 Cx R_C C_C + s (C_C + Cx - gm_pass R_C C_C) - gm_pass = 0. To first order that is
  z1 = gm_pass / (C_C (gm_pass R_C - 1) - Cx), with gm_pass at I_LOAD plus the divider current at
  each corner, VIN and load, and R_C = (R_C1 || R_VAR) + R_C2.
- It does not use 1/(R_C C_C) (prasize: architecture, section Sizing), which is 2.0 to 2.75 times
  too low at 0 A.
- The sizer checks that the zero is in the left half-plane, R_C > (1 + Cx/C_C) / gm_pass, with
  margin at every corner, VIN and load. The worst case is 0 A, hot: 14.1 kOhm at ss 125 C (computed
  from the figures above). That is the least R_C the branch may reach.
- The loop bench's z1 is the zero of the GATE-to-VOUT transfer with its sign, for example
  `pz gate 0 vout 0 vol zer` on the same netlist. The |v(VOUT,NCC)| = |v(NCC,GATE)| crossing
  measures R_C C_C only and cannot stand as z1. A right-half-plane zero fails z1_ratio; it is never
  reported as a positive frequency.
