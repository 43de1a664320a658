* resistor ladder stand-in for the noise bench
* A test circuit only: six unequal resistors in series from VOUT to ground, held at VOUT's nominal value
* by an ideal current. Each adds 4kTR at VOUT, and their names do not follow their values.
.param r_a = 30k r_b = 60k r_c = 10k r_d = 50k r_e = 20k r_f = 40k
.param vout_nominal = 1.8

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* ladder
RA VOUT N1 {r_a}
RB N1 N2 {r_b}
RC N2 N3 {r_c}
RD N3 N4 {r_d}
RE N4 N5 {r_e}
RF N5 VSS {r_f}
IHOLD VSS VOUT {vout_nominal/(r_a + r_b + r_c + r_d + r_e + r_f)}

* sink the bias current without noise
VIBIAS IBIAS VSS 0
.ends ldo
