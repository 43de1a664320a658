The sky130 LDO: design and sizing
=================================

This note describes the LDO as prasize sizes it on sky130, the choices in designs/ldo.toml and the reasons
for them, and what the sizer predicts. Every figure here comes from ``prasize size --kit sky130`` on commit
915ba48, unless a row says otherwise. The benches note gives what ngspice measures on the whole block, and
the loop confirmation page holds the loop predictions to it.

The block
---------

The LDO regulates VOUT to 1.8 V from VIN 2.0 to 3.6 V and loads of 0 to 2 mA, against a 0.6 V reference.

.. list-table::
   :header-rows: 1

   * - pin
     - use
   * - VIN
     - supply, 2.0 to 3.6 V
   * - VOUT
     - regulated output, 1.8 V
   * - SENSE
     - top of the feedback divider; join it to VOUT at the load
   * - VREF
     - reference, 0.6 V
   * - IBIAS
     - bias current into the block, 1 uA
   * - VSS
     - ground

The block is built from seven cells. Every transistor is a thick-oxide device of 6 um fingers, the width at
which the gm/ID tables were swept. Every resistor is made of units of sky130_fd_pr__res_high_po_0p35 in
series, and every capacitor of cap_mim_m3_1 units in parallel.

.. list-table::
   :header-rows: 1

   * - cell
     - content
     - devices
   * - ldo_pass
     - pass device
     - 40 fingers of 6/0.5 um
   * - ldo_ea
     - PMOS-input folded cascode, 8 uA tail, two 4 uA folding branches, soft-start input
     - pair 11 fingers of 6/4, sinks 16 of 6/4, tail 16 of 6/4, top 4 of 6/8, MSS 3 of 6/1
   * - ldo_comp
     - R_C2, R_C1 with M_P2 across it, C_C
     - R_C2 6.95 kOhm, R_C1 198.1 kOhm, C_C 3.80 pF in 3 units of 25 x 25 um, M_P2 2 fingers of 6/0.5
   * - ldo_ctrl
     - A1, the replica M_P1 and its divider, A2
     - A1 at half the EA's currents, M_P1 4 fingers of 6/0.5, CREP 1.62 pF in 2 units of 20 x 20 um,
       RREPC 184 kOhm
   * - ldo_div
     - feedback divider, C_FF across R1
     - 6 and 3 units of 42.8 kOhm, C_FF 0.295 pF in 1 unit of 12 x 12 um
   * - ldo_bias
     - mirrors of IBIAS, cascode biases, start-up hold, soft start
     - MPSS 1 finger of 6/8, CSS 10.1 pF, RSS 5.5 MOhm
   * - ldo_cload
     - on-chip load
     - 55 units of 30 x 30 um, 100 pF

The top cell labels the nets GATE, NCC, NRC, VREF_GATE and VCTRL. netlist/sky130/sizes.json holds every size,
and the netlists and schematics read nothing else.

Resistor units
~~~~~~~~~~~~~~

A res_high_po_0p35 unit is one head of 718 Ohm in series with a body of 325 Ohm/sq over an effective width of
0.326 um, so each um of length adds about 1 kOhm. designs/ldo.toml gives the unit lengths under
[kit.sky130.resistor_unit_l_um]. The divider's unit is 42.0 um long, so that the divider draws at most 5.64 uA
at fs_cold, within its 5.7 uA share of the ground current. The start-up, replica and A2 resistors, 0.37 to 6.1
MOhm, use units of 184 kOhm, which keep each unit within the description's bound of 200 um. The sizer takes
the whole number of units nearest each value in the description, so R_C1's 213 kOhm becomes 5 units and R_C2's
8 kOhm becomes 2.

The sizer measures each unit in ngspice at each corner's res corner and temperature. ngspice applies the
body's temperature coefficient. The ss and ff corners also widen and narrow the poly, so ss_hot lies below
sf_hot and ff_cold above fs_cold.

.. list-table::
   :header-rows: 1

   * - unit
     - length
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - resistors, units each
   * - divider
     - 42.0 um
     - 42.75 kOhm
     - 49.93 kOhm
     - 36.66 kOhm
     - 51.60 kOhm
     - 35.43 kOhm
     - ldo_div R1 6, R2 3
   * - rc1
     - 38.85 um
     - 39.62 kOhm
     - 46.26 kOhm
     - 33.98 kOhm
     - 47.81 kOhm
     - 32.84 kOhm
     - R_C1 5
   * - rc2
     - 2.525 um
     - 3.48 kOhm
     - 4.01 kOhm
     - 3.01 kOhm
     - 4.14 kOhm
     - 2.91 kOhm
     - R_C2 2
   * - cascode
     - 72.95 um
     - 73.54 kOhm
     - 85.92 kOhm
     - 63.05 kOhm
     - 88.81 kOhm
     - 60.93 kOhm
     - ldo_bias RBN 4, RBP 7
   * - startup
     - 184.25 um
     - 184.28 kOhm
     - 215.38 kOhm
     - 157.94 kOhm
     - 222.63 kOhm
     - 152.62 kOhm
     - ldo_bias RS 33
   * - replica
     - 184.25 um
     - 184.28 kOhm
     - 215.38 kOhm
     - 157.94 kOhm
     - 222.63 kOhm
     - 152.62 kOhm
     - ldo_ctrl RREPT 12, RREPB 6, RREPC 1
   * - a2
     - 184.25 um
     - 184.28 kOhm
     - 215.38 kOhm
     - 157.94 kOhm
     - 222.63 kOhm
     - 152.62 kOhm
     - ldo_ctrl R2S 2, R2L 12

How the loop and its control work
---------------------------------

The EA drives GATE. C_C and the series resistance R_C = R_C2 + (R_C1 parallel R_VAR) run from GATE to VOUT,
with R_C on the VOUT side. M_P2 is R_VAR. Its source and n-well sit at NRC, which rests at VOUT, so its gate
drive is VOUT - VCTRL.

C_FF across R1 cancels the pole where the EA pair's input capacitance at FB meets R1 parallel R2. That pole
matters early in a load step, while M_P2 is still off and the loop crosses at several MHz.

A1 holds the replica M_P1 at the pass device's zero-load current density. M_P1 drives a divider 9 times the
main one, and A1 compares its tap with VREF, so VREF_GATE settles where GATE would sit at zero load. A2
compares GATE with VREF_GATE. As the load grows, GATE falls below VREF_GATE, A2 pulls VCTRL down, M_P2 turns
on and R_C falls, which moves z1 up with the load.

A1 and M_P1 form a two-stage loop of their own. CREP runs from VREF_GATE to REP in series with RREPC, one
unit of 184 kOhm, which is two to three times 1/gm of M_P1 at its 0.5 uA. CREP sets the loop's crossing
near 1 MHz. A larger RREPC would put the branch's zero at a few hundred kHz. A1's gain into VREF_GATE then
levels off at gm times about RREPC, and the loop crosses near 3 MHz, where the replica divider lags by
about 55 deg. A1's input capacitance at FBR and the units' own capacitance set that lag. Cold transistors
and high resistors make this worst, because A1's gm and RREPC are both at their largest there.

A2 is an NMOS pair with separate 0.5 uA tails and one 184 kOhm unit between the sources. Its GATE side feeds
a PMOS mirror, which drives a load resistor of 16 units to VSS. The load holds VCTRL near 1.35 V at zero load
at 125 C with res low, where M_P2's threshold falls to 0.65 V, so M_P2 stays off there. The single unit of
degeneration narrows A2's input range, so that VCTRL still falls far enough by 100 uA to turn M_P2 on at
-40 C and VIN 3.6 V, and reaches 0 V by 2 mA.

While IBIAS carries no current, the bias line BP rises to VIN, the 6.1 MOhm pull-down takes node SU to VSS,
and the hold device MPH pulls GATE to VIN. The pass device then stays off until the EA is biased.

Start-up
--------

The block starts with a soft start, so that VOUT never runs above its regulated value while VIN ramps up.
ldo_bias charges node SS from the bias line BP through MPSS, one finger of 6/8 um, into CSS, 8 units or
10.1 pF. RSS, 30 units or 5.5 MOhm, ends SS at its source current times RSS and empties SS whenever the
bias stops. In the EA the soft-start input MSS sits beside the VREF device MIN2 on the reference side of
the pair. While SS lies under VREF, MSS takes the reference side's current, FB follows SS, and VOUT rises
at three times SS's rate, 60 mV/us at first. SS ends 0.35 V above VREF at worst, so MSS is then off and
adds no offset, noise or load to the loop.

Without the soft start VOUT peaked at 2.19 V at ss_hot, VIN 3.6 V, 0 A. The pass device carries VOUT up with
VIN until VOUT reaches 1.8 V, 5.28 us into the 10 us ramp, with GATE 0.80 V under VIN. From then on GATE
must rise at VIN's 0.36 V/us, and the EA must charge C_C at that rate. C_C is 4.26 pF at ss_hot, so this
takes 1.5 uA. The pair gives that current only with FB well above VREF, because the EA's output current
grows with the error at its input. So VOUT overshoots until the error is large enough. In the study GATE
lagged VIN by 0.84 V at 6 us and 0.55 V at 9 us while the EA pushed 1.7 and 5.0 uA into GATE. At 0 A only
the divider pulls VOUT back after the ramp.

The figures come from the start-up peak study, ``ngspice -b doc/studies/startup_peak_ss_hot.sp`` on commit
c682379, which runs two copies of the block on one ramp, one with MSS held off by its gate at VIN and one as
drawn. On that commit C_C was 11.4 pF at ss_hot and asked 4.1 uA of the EA at VIN's rate. The study has not
run on the present C_C.

.. list-table::
   :header-rows: 1

   * - figure, ss_hot, VIN 3.6 V, 0 A
     - MSS held off
     - as drawn
   * - VOUT at the end of the ramp, 10 us
     - 2.187 V
     - 0.680 V
   * - highest VOUT in the first 60 us
     - 2.193 V
     - 1.791 V, still rising
   * - GATE under VIN when VOUT first reaches 1.8 V
     - 0.802 V
     - 
   * - EA current into GATE at 6 us and 9 us
     - 1.7 and 5.0 uA
     - 

You can size the soft start by three figures. MPSS's current over CSS sets the ramp, which must stay
slower than VIN's so that FB follows SS rather than VIN. RSS times that current sets SS's final value, which
the sizer holds at least 0.3 V above VREF at every corner at VIN 1.98 V (the soft_start budget). The same
current, 0.2 to 0.3 uA, counts in the bias part of the ground current. tests/test_soft_start.py holds the
sizer's SS to an ngspice operating point of BP's diode, MPSS and RSS at tt. At VIN 1.98 V the tables give
1.2322 V against ngspice's 1.2321 V, and at 3.6 V 1.3004 against 1.3003 V. A source of half or twice the
width misses by far. MSS takes the pair's W/L at
L = 1 um, 3 fingers of 6/1 um. At the pair's own 11 fingers of 6/4 um its gate area on TAIL cut the
fixed-R_C variant's margin at 2 mA from 42.8 to 27.5 deg ("Design attempts").

A slower VIN ramp asks the EA for less current, 0.15 uA at 100 us, but it does not remove the peak. Near
VIN 2.0 V the EA has little headroom, and without the soft start VOUT still peaks at 2.02 V with a 100 us
ramp. Where the ramp outlasts the soft start, VOUT rises a little over its final value near the ramp's
end. The study's slow deck, ``ngspice -b doc/studies/startup_peak_ss_hot_slow.sp``, ramps VIN in 100 us,
and the other ramps below ran with its ramp parameter changed, all on commit c682379.

.. list-table::
   :header-rows: 1

   * - VIN ramp, ss_hot, VIN 3.6 V, 0 A
     - highest VOUT, MSS held off
     - highest VOUT, as drawn
   * - 10 us
     - 2.193 V
     - 1.791 V in the first 60 us
   * - 20 us
     - 2.138 V
     - 1.8005 V
   * - 40 us
     - 2.148 V
     - 1.8005 V
   * - 60 us
     - 2.084 V
     - 1.8005 V
   * - 100 us
     - 2.017 V
     - 1.827 V
   * - 200 us
     - 1.949 V
     - 1.815 V

The planted fault soft_start_removed deletes MSS from the EA's template and rebuilds the views. signoff
holds it to the startup_peak row on the schematic, which it must fail.

Sizing, in order
----------------

You size the design with ``make size``. The sizer reads the description, the gm/ID tables and the passives that
it characterises in ngspice at each corner's res and cap. It then works in this order.

1. It sizes every device from its role's gm/ID and L at tt, as a whole number of 6 um fingers. Mirror
   outputs keep whole ratios to their diodes.
2. It chooses each cascode bias as a diode plus a resistor's drop. The drop leaves 80 mV above saturation
   under each cascode at tt.
3. It finds the EA's floor at each corner. This is the GATE voltage at which the output branch still sinks
   90% of the current it sinks at 1.5 V.
4. It chooses the least pass finger count whose dropout is at most 190 mV at every corner, with the gate at
   that corner's floor and 10 mV of the row given to metal.
5. It places M_P1 at the pass count over the replica ratio, and builds the dividers from whole units.
6. It sizes C_FF so that FB's pole lies 1.7 times above its zero, the lead that designs/ldo.toml gives. FB's
   capacitance C_FB is the EA pair's input there, half its gate-to-source and gate-to-body capacitance and
   all of its gate-to-drain capacitance, because TAIL follows half the input. At tt C_FB is 218 fF and puts
   FB's pole at 8.5 MHz without C_FF. The lead asks for 285 fF, and one unit of 12 x 12 um comes nearest.
7. It checks the budgets, predicts the output noise at 1 mA, and predicts the loop at every corner, VIN and
   load.

.. list-table::
   :header-rows: 1

   * - corner
     - EA floor
     - dropout, 40 fingers
     - dropout, 20 fingers
   * - tt
     - 0.176 V
     - 150.4 mV
     - 281.6 mV
   * - ss_hot
     - 0.206 V
     - 185.2 mV
     - 346.7 mV
   * - ff_cold
     - 0.154 V
     - 120.8 mV
     - 225.9 mV
   * - sf_hot
     - 0.203 V
     - 188.5 mV
     - 351.4 mV
   * - fs_cold
     - 0.156 V
     - 117.2 mV
     - 219.7 mV

``make pass-check`` holds these dropout figures to a direct ngspice run of the pass device at each corner's
floor.

Budgets
-------

The sizer stops with a message naming the budget when one misses, and writes nothing. Each row below is the
worst case over the corners and VIN values the budget covers, from ``prasize size --kit sky130`` on commit
915ba48.

.. list-table::
   :header-rows: 1

   * - budget
     - worst case
     - bound
   * - iq, zero load, res at its corner
     - 36.82 uA at fs_cold, VIN 3.6 V
     - at most 40 uA (50 less 10 of margin)
   * - iq_bias, IBIAS, three branches, the start-up pull-down and the soft start
     - 4.94 uA at fs_cold, VIN 3.6 V
     - at most 5 uA
   * - iq_ea, tail and both folding branches
     - 16.00 uA at every corner
     - at most 16 uA
   * - iq_ctrl, A1, A2 and the replica divider
     - 10.23 uA at fs_cold, VIN 3.6 V
     - at most 13 uA
   * - iq_divider
     - 5.64 uA at fs_cold
     - at most 5.7 uA
   * - ea_headroom, VIN 1.98 V
     - 105 mV spare on the EA tail at ff_cold
     - at least 0
   * - ea_range, zero-load gate
     - 36 mV below the EA's top at ss_hot, VIN 3.6 V
     - at least 0
   * - a1_gain
     - 1108 at ss_hot, VIN 3.6 V
     - at least 300
   * - startup_hold
     - 5.04 V reach at fs_cold
     - above 1.2 times 3.6 V
   * - soft_start, VIN 1.98 V
     - SS ends 355 mV above VREF at fs_cold
     - at least 300 mV
   * - lhp_zero
     - R_C 12.54 times (1 + C_gd/C_C)/gm_pass at fs_cold, VIN 2.0 V, 100 uA
     - at least 1.2
   * - mp2, ff_cold, VIN 2.0 V, 2 mA, VCTRL at A2's floor
     - PM 93.2 deg with R_VAR 937 Ohm
     - at least 45 deg
   * - noise, 1 mA, 10 Hz to 100 kHz
     - 80.1 uVrms at sf_hot, VIN 3.6 V
     - at most 90 uVrms

The EA's input headroom is checked at 1.98 V because the dropout bench reaches 0.99 x 1.8 + 0.2 V. The
noise bound is the noise row's 100 uVrms less 10% for extraction.

The sizer also prints the ground current at zero load of each corner, and the divider's share of it.

.. list-table::
   :header-rows: 1

   * - corner
     - iq at VIN 2.0 V
     - iq at VIN 3.6 V
     - divider
   * - tt
     - 35.26 uA
     - 35.61 uA
     - 4.68 uA
   * - ss_hot
     - 34.47 uA
     - 34.78 uA
     - 4.01 uA
   * - ff_cold
     - 36.16 uA
     - 36.58 uA
     - 5.46 uA
   * - sf_hot
     - 34.31 uA
     - 34.61 uA
     - 3.88 uA
   * - fs_cold
     - 36.38 uA
     - 36.82 uA
     - 5.64 uA

The resistors' temperature coefficient sets the divider's worst case at the cold corners, where res is
low, rather than at 125 C.

Output noise
------------

The sizer predicts VOUT's noise at 1 mA from 10 Hz to 100 kHz at every corner, with res at its corner, at
VIN 2.0 and 3.6 V. It takes each device's thermal noise, flicker noise at 1 Hz and flicker exponent from the
gm/ID tables, and 4kTR for the divider, and refers them to VOUT with the loop holding FB at VREF across the
band. netlist/sky130/noise.csv lists every device at every corner and VIN, committed and marked generated.

.. list-table::
   :header-rows: 1

   * - corner
     - VIN 2.0 V
     - VIN 3.6 V
     - largest contributors at VIN 3.6 V
   * - tt
     - 65.6 uVrms
     - 65.8 uVrms
     - MS1 and MS2 34.9 uVrms each, R2 29.2
   * - ss_hot
     - 79.5 uVrms
     - 79.6 uVrms
     - MS1 and MS2 40.8 each, R2 36.3
   * - ff_cold
     - 56.2 uVrms
     - 56.3 uVrms
     - MS1 and MS2 30.9 each, R2 23.8
   * - sf_hot
     - 79.9 uVrms
     - 80.1 uVrms
     - MS1 and MS2 41.2 each, R2 36.9
   * - fs_cold
     - 55.7 uVrms
     - 55.9 uVrms
     - MS1 and MS2 30.6 each, R2 23.4

The EA's folding sinks MS1 and MS2 and the divider carry about 85% of the noise power. VREF of 0.6 V
multiplies the EA's input-referred noise and the divider's by VOUT/VREF = 3. The model leaves out the pass
device, R_C1, R_C2, M_P2, A1, A2, the replica and the cascode-bias branches, which the noise bench puts
under 0.8 uVrms each.

At tt the prediction is 65.6 uVrms against 64.6 uVrms from the schematic noise bench on commit 58345c4, when
C_C was 10.1 pF ("Results on the schematic"). At the hot corners it reads 4 to 11% high, because the loop's
gain falls at the top of the band and the model assumes it does not.

Predictions
-----------

The sizer writes netlist/sky130/predictions.csv beside sizes.json, committed and marked generated, so that a
copy rebuilt from sizes.json reads the same predictions. It holds one row per corner, VIN (2.0, 2.3, 3.3 and
3.6 V) and load (0, 10 uA, 100 uA, 1 mA and 2 mA). Each row holds V_GATE, VREF_GATE, VCTRL, R_VAR, R_C,
gm_pass, R_OUT, gm_EA, R_OUT,EA, the EA's folding and mirror poles, C_gs, C_gd, the letter's A0, p1, z1 and
a, and the UGF and phase margin of the letter's H(s). Beside them it holds the predicted z1, UGF, phase
margin and supply rejection.

The predictions come from the nodal equations of the loop's small-signal network. Its nodes are GATE, NCC,
NRC and VOUT. GATE holds the EA's transconductance and output resistance. The pass device adds its gm, gds,
C_gs and C_gd, and C_C, R_C1 with R_VAR, R_C2, C_L and the divider make up the rest. C_gs is cgg - cgd from
the gm/ID tables, because the pass device's source and body both sit at VIN. The divider holds C_FF across R1
and C_FB from FB to ground, so FB enters as the divider's ratio beta(s), and VOUT carries the divider's
admittance. The EA's transconductance passes the pole of its folding nodes, and on FB's half also the pole
of its top mirror's gate node. The columns p_fold_ea_hz and p_mirror_ea_hz hold the two poles ("Known
limits"). prasize solves the network at 50 points a decade for the loop gain broken at the EA's input. The
UGF is the single root of abs(T) = 1, and the phase margin is 180 deg plus the unwrapped angle of T there. z1
is the zero of least magnitude of y21 = -gm_pass + s C_gd + s C_C/(1 + s R_C C_C), with its sign.
tests/test_nodal.py holds T to an ngspice run of the same network within 1e-5 of its value from 1 Hz to
1 GHz.

The copy of the letter lacks its Fig. 1, so expression (2)'s R_2 cannot be read from it. prasize takes R_2
as the lower resistor of the feedback divider, as the classic LDO figure names it. At 128 kOhm this makes the
R_C/R_2 term of a count at zero load, where R_C is 169 to 247 kOhm.

The least predicted margin is 68.4 deg, at 10 uA, ff_cold and VIN 3.6 V. C_C and R_C now come from attempt 15
of the supply-rejection attempts ("Supply rejection and load step"), rather than from the earlier scan of C_C
against R_C1 with the letter's H(s).

The letter's p1 takes the Miller factor as gm_pass R_OUT. At VIN 2.0 V and 2 mA that product is below 1, so
the letter puts the UGF up to 3.3 times above the nodal one. ``prasize size`` prints both at tt.

.. list-table::
   :header-rows: 1

   * - VIN
     - load
     - gm_pass R_OUT
     - UGF, letter
     - UGF, nodal
     - PM, letter
     - PM, nodal
   * - 2.0 V
     - 0
     - 13.08
     - 257.8 kHz
     - 531.8 kHz
     - 62.0 deg
     - 77.8 deg
   * - 2.0 V
     - 10 uA
     - 17.23
     - 615.0 kHz
     - 1484.3 kHz
     - 85.1 deg
     - 80.4 deg
   * - 2.0 V
     - 100 uA
     - 15.49
     - 762.7 kHz
     - 736.5 kHz
     - 79.9 deg
     - 84.7 deg
   * - 2.0 V
     - 1 mA
     - 1.43
     - 798.8 kHz
     - 456.3 kHz
     - 90.9 deg
     - 94.4 deg
   * - 2.0 V
     - 2 mA
     - 0.47
     - 797.1 kHz
     - 239.0 kHz
     - 90.5 deg
     - 93.3 deg
   * - 3.6 V
     - 0
     - 19.02
     - 257.7 kHz
     - 533.7 kHz
     - 62.0 deg
     - 77.7 deg
   * - 3.6 V
     - 10 uA
     - 30.20
     - 634.0 kHz
     - 1654.6 kHz
     - 86.2 deg
     - 75.4 deg
   * - 3.6 V
     - 100 uA
     - 40.83
     - 767.5 kHz
     - 769.8 kHz
     - 81.2 deg
     - 85.1 deg
   * - 3.6 V
     - 1 mA
     - 33.85
     - 803.9 kHz
     - 799.2 kHz
     - 94.2 deg
     - 97.6 deg
   * - 3.6 V
     - 2 mA
     - 27.37
     - 805.1 kHz
     - 793.9 kHz
     - 95.3 deg
     - 98.6 deg

The column psrr_100k_db holds the supply rejection at 100 kHz, -20 log10 abs(VOUT/VIN) with the loop closed,
as the psrr bench measures it. For it the sizer drives the same network from VIN. VIN reaches VOUT through
the pass device's gm and gds, and GATE through C_gs and through the part of the EA's output resistance that
the PMOS cascode mirror (MT2 and MTC2) ties to VIN. The NMOS cascode (MC2 and MS2) ties the other part to
VSS. The two parts in parallel are R_OUT,EA, so the loop figures stay as they were. At 100 kHz C_C holds GATE
near VOUT, so VIN reaches VOUT almost whole through the pass device, and the loop divides it by about
abs(1 + T). tests/test_nodal.py holds the figure to an ngspice run of the same network within 0.5 dB, at a
point where doubling or negating any term that VIN drives moves it by more. The table gives the prediction at
tt at the psrr bench's points.

.. list-table::
   :header-rows: 1

   * - VIN
     - load
     - psrr_100k_db, predicted
   * - 2.3 V
     - 0
     - 18.31 dB
   * - 2.3 V
     - 2 mA
     - 16.81 dB
   * - 3.6 V
     - 0
     - 18.41 dB
   * - 3.6 V
     - 2 mA
     - 17.70 dB

At every corner the least prediction at the bench's points lies at VIN 2.3 V and 2 mA, 13.72 dB at ss_hot at
worst. It lies 0.63 to 0.95 dB above the psrr bench's worst figure at each corner in attempt 15, which ran on
commit a20b8f8, whose netlists differ from these only in which plate of C_FF lies on SENSE. The section "What
sets the supply rejection" holds the prediction to the bench at tt, VIN 3.3 V. At VIN 2.0 V and 2 mA, where
the pass device works in triode and the bench does not run, the prediction falls to 4.36 dB at ss_hot.

What the gds lookup moved
~~~~~~~~~~~~~~~~~~~~~~~~~

The gm/ID tables read gds between two VDS rows as a monotone cubic in its logarithm, where they read a
straight line before (the gm/ID tables note, "Reading the tables"). The straight line read the EA's top
PMOS source MT2, at a VSD of 0.26 to 0.39 V just above saturation, at 1.21 to 1.85 times the model's gds,
and the cubic reads 0.97 to 1.04 times it. The sizes do not move, so the netlists, schematics and bench
decks stay as they were. ``prasize size --kit sky130`` on commit 0892229 and on the same tables with the
cubic gives the moves below. GATE, VCTRL, R_VAR, R_C, gm_pass, z1, the dropout and every other budget do
not move.

.. list-table::
   :header-rows: 1

   * - figure
     - move
     - largest at
   * - a1_gain budget
     - 605 to 1108
     - ss_hot, VIN 3.6 V
   * - EA output resistance and the letter's A0
     - up 12 to 85%
     - ss_hot, VIN 3.6 V, 0 A, 11.29 to 20.85 MOhm
   * - the letter's p1
     - down 11 to 46%
     - ss_hot, VIN 3.6 V, 0 A, 75.9 to 41.1 Hz
   * - pass device's R_OUT, VIN 2.3 V only
     - up to 14%
     - ss_hot, 2 mA, 724.5 to 825.3 Ohm
   * - UGF
     - up to 2.5%
     - ss_hot, VIN 2.3 V, 2 mA, 175.2 to 179.5 kHz
   * - PM
     - down 1.43 to up 0.04 deg
     - sf_hot, VIN 2.0 V, 2 mA, 102.22 to 100.79 deg
   * - PM at C_C/4
     - down up to 0.38 deg
     - ss_hot, VIN 3.6 V, 37.43 to 37.05 deg
   * - output noise at 1 mA
     - down 0.01 to 0.34 uVrms
     - ss_hot, VIN 2.0 V, 79.81 to 79.47 uVrms

The pass device's R_OUT moves only at VIN 2.3 V, where its VSD of 0.5 V lies between two rows. The EA's
NMOS cascode MC2 sits between the VSB rows 0 and 0.3 V, where gds is still read along a straight line, 1.10
to 1.43 times the model's. So the EA's output resistance, A0 and a1_gain still read low ("Known limits").

Planted faults, predicted
-------------------------

The sizer predicts what the two planted circuit faults do, before they are built. Halving the pass
device's width must fail the dropout row, and cutting C_C to a quarter must fail the zero-load phase margin.
The sizer writes its prediction to build/sky130/fault_predictions.csv.

.. list-table::
   :header-rows: 1

   * - corner
     - dropout at W
     - dropout at W/2
     - PM, 0 A, VIN 2.0 V
     - the same with C_C/4
     - PM, 0 A, VIN 3.6 V
     - the same with C_C/4
   * - tt
     - 150.4 mV
     - 281.6 mV
     - 77.8 deg
     - 43.6 deg
     - 77.7 deg
     - 43.5 deg
   * - ss_hot
     - 185.2 mV
     - 346.7 mV
     - 74.8 deg
     - 40.9 deg
     - 74.6 deg
     - 40.9 deg
   * - ff_cold
     - 120.8 mV
     - 225.9 mV
     - 77.5 deg
     - 44.1 deg
     - 77.5 deg
     - 44.1 deg
   * - sf_hot
     - 188.5 mV
     - 351.4 mV
     - 74.9 deg
     - 41.0 deg
     - 74.7 deg
     - 41.0 deg
   * - fs_cold
     - 117.2 mV
     - 219.7 mV
     - 77.8 deg
     - 43.8 deg
     - 77.7 deg
     - 44.0 deg

W/2 exceeds 200 mV at every corner, so pass_w_half is predicted to be caught everywhere. C_C/4 is predicted
under 45 deg at every corner, so cc_quarter is predicted to fail the pm_0ua row everywhere. The closest is
ff_cold, 0.9 deg under the row.

signoff plants both faults in every run. Each patches the committed sizes.json, rebuilds the views with
``make views`` and simulates its row on the schematic. pass_w_half draws the pass device with 20 fingers in
place of 40. cc_quarter draws C_C's three units at 12.5 x 12.5 um in place of 25 x 25 um. The table below
holds the dropout at W/2 to what ``signoff run --only faults`` on commit a2cfc6c measured. The prediction at
W/2 has not moved since.

.. list-table::
   :header-rows: 1

   * - corner
     - dropout at W/2, predicted
     - measured
   * - tt
     - 281.6 mV
     - 271.6 mV
   * - ss_hot
     - 346.7 mV
     - 341.5 mV
   * - ff_cold
     - 225.9 mV
     - 213.8 mV
   * - sf_hot
     - 351.4 mV
     - 346.9 mV
   * - fs_cold
     - 219.7 mV
     - 207.8 mV

Every measured dropout at W/2 exceeds the row's 200 mV, so pass_w_half is caught at every corner. On a copy
of commit a20b8f8 with the cc_quarter patch, the schematic gave 38.3 to 41.2 deg at 0 A over the corners, so
cc_quarter is caught at every corner too. The schematic lies under the prediction, as the nodal margins of
the design itself read high ("Known limits").

Operating points
----------------

``make op-report`` runs an operating point of the whole block on the committed netlists at tt, VIN 3.3 V
and 1 mA, and at sf_hot, VIN 2.0 V and 2 mA, the corner of the dropout and noise rows. It writes every
device's operating point and the ground current by branch to the sky130 operating-point page, which is
generated and committed. No device leaves saturation where the design needs it. The closest is the EA's
output cascode XMC2 at sf_hot, with 156 mV across it against 129 mV of saturation voltage. At sf_hot the
pass device works in triode, with 199 mV across it against 608 mV of saturation voltage, as the dropout
row needs.

.. list-table::
   :header-rows: 1

   * - branch
     - tt, VIN 3.3 V, 1 mA
     - sf_hot, VIN 2.0 V, 2 mA
   * - ldo_ea from VIN
     - 15.21 uA
     - 15.18 uA
   * - ldo_ctrl from VIN, A1, A2 and the replica
     - 9.26 uA
     - 9.19 uA
   * - ldo_bias from VIN
     - 3.83 uA
     - 3.51 uA
   * - ldo_div through SENSE
     - 4.68 uA
     - 3.87 uA
   * - IBIAS
     - 1.00 uA
     - 1.00 uA
   * - ground current
     - 33.98 uA
     - 32.74 uA

The figures come from ``prasize op-report --kit sky130`` on commit 915ba48.

Results on the schematic
------------------------

signoff runs every bench on the schematic at the five corners until the block has a layout. The table gives
each binding row's worst figure and its margin to the limit, from ``signoff run signoff/ldo_sky130.toml --only
spec`` on commit 00e115b.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - margin
   * - pm_0ua
     - at least 45 deg
     - 72.8 deg
     - ss_hot, VIN 2.0 V
     - 27.8 deg
   * - pm_10ua
     - at least 45 deg
     - 62.4 deg
     - ff_cold, VIN 3.6 V
     - 17.4 deg
   * - pm_100ua
     - at least 45 deg
     - 81.4 deg
     - fs_cold, VIN 2.0 V
     - 36.4 deg
   * - pm_2ma
     - at least 45 deg
     - 92.0 deg
     - fs_cold, VIN 2.0 V
     - 47.0 deg
   * - iq
     - at most 50 uA
     - 35.57 uA
     - fs_cold, VIN 3.6 V
     - 14.43 uA
   * - dropout
     - at most 200 mV
     - 182.3 mV
     - sf_hot
     - 17.7 mV
   * - load_reg
     - at most 10 mV
     - 0.95 mV
     - ss_hot, VIN 2.3 V
     - 9.05 mV
   * - line_reg
     - at most 5 mV/V
     - 0.18 mV/V
     - ss_hot, 0 A
     - 4.82 mV/V
   * - noise
     - at most 100 uVrms
     - 79.52 uVrms
     - sf_hot, VIN 2.0 V
     - 20.48 uVrms
   * - vout
     - 1.764 to 1.836 V
     - 1.7969 V
     - sf_hot, VIN 2.0 V, 2 mA
     - 32.9 mV
   * - startup
     - at most 100 us
     - 58.13 us
     - fs_cold, VIN 2.0 V, 2 mA
     - 41.9 us
   * - startup_peak
     - at most 1.98 V
     - 1.8010 V
     - ss_hot, VIN 2.0 V, 0 A
     - 179 mV
   * - startup_late_bias
     - at most 1.98 V
     - 1.8010 V
     - ss_hot, VIN 2.0 V, 0 A
     - 179 mV
   * - replica_settle
     - at most 5 mV
     - 0.0043 mV
     - ss_hot, VIN 2.0 V
     - 5.0 mV
   * - ugf_ratio
     - 0.6667 to 1.5
     - 1.029 and 1.144
     - ss_hot, VIN 3.6 V and VIN 2.0 V, 10 uA
     - 0.363 and 0.356
   * - z1_ratio
     - 0.6667 to 1.5
     - 0.845 and 1.180
     - fs_cold, VIN 2.0 V, 2 mA, and VIN 3.6 V, 100 uA
     - 0.178 and 0.320

The phase margins hold at the four loads that the rows name, 0, 10 uA, 100 uA and 2 mA. Between 10 uA and
100 uA the margin falls far below 45 deg in the cold with high resistors ("Known limits").

psrr, a stretch row, is 13.00 dB at worst (ss_hot, VIN 2.3 V, 2 mA) and undershoot 267.5 mV (sf_hot,
VIN 2.3 V), both missed ("Supply rejection and load step"). vout_mc, a stretch row, is 0.499% against its
0.5% with its 30 samples, which can miss the row by chance (the benches note, "Results on the
schematic").

startup_overshoot, a stretch row, is 0 mV at all 20 points, where it was 393.8 mV before the soft start.
The soft start costs settle time. VOUT now enters its 2% band 46.4 to 58.1 us after the ramp starts, where
it settled in 26.3 us at worst before. replica_pm has no bench under signoff yet. ``make doc-pages`` on
commit 20f25d1 gives its least margin as 69.4 deg at ss_hot, VIN 3.6 V, 0 A (the loop confirmation page).

The noise bench gives the breakdown below by device of the block, the units of each resistor summed, from
the run of commit 58345c4 at 1 mA, before the supply-rejection attempts moved C_C and R_C. The worst noise
has since risen from 77.39 to 79.52 uVrms, and the breakdown has not been run again. The share is of the
noise power.

.. list-table::
   :header-rows: 1

   * - device
     - tt, VIN 2.0 V
     - share
     - sf_hot, VIN 3.6 V
     - share
   * - ldo_ea MS2, folding sink
     - 34.43 uVrms
     - 28.4%
     - 40.04 uVrms
     - 26.8%
   * - ldo_ea MS1, folding sink
     - 34.40 uVrms
     - 28.3%
     - 40.01 uVrms
     - 26.7%
   * - ldo_div R2
     - 27.45 uVrms
     - 18.0%
     - 35.56 uVrms
     - 21.1%
   * - ldo_div R1
     - 19.41 uVrms
     - 9.0%
     - 25.14 uVrms
     - 10.6%
   * - ldo_ea MIN1 and MIN2, input pair, each
     - 12.63 uVrms
     - 3.8%
     - 15.85 uVrms
     - 4.2%
   * - ldo_ea MT1 and MT2, top mirror, each
     - 9.48 uVrms
     - 2.2%
     - 11.79 uVrms
     - 2.3%
   * - total
     - 64.62 uVrms
     -
     - 77.38 uVrms
     -

Crossing corners
----------------

The specification's five corners pair the slow transistors with heat and high passives, and the fast ones
with cold and low passives. The crossings study, a configuration under doc/studies/ run outside CI, adds
the twelve other combinations of process, -40 or 125 C and res and cap low or high, and runs the benches
on the schematic there. Its page, "Crossing corners of the sky130 LDO", gives every figure.

On the netlists of commit adb90c2 every binding row holds at every crossing, replica_pm among them. The
stretch rows psrr and undershoot miss there, as they do at the five corners, while load_reg_vin_min and
startup_overshoot hold. ugf_ratio and z1_ratio are not measured there, because the sizer predicts only at
the specification's corners. The study runs neither the mismatch bench nor the fixed-R_C variant's loop
bench.

Design attempts
---------------

Each attempt below changed the description or the sizer, never a bench, a row or a limit. After each the
sizing was run again with ``prasize size --kit sky130``, the views rebuilt, and the loop bench run on the
schematic with ``signoff sim signoff/ldo_sky130.toml loop --schematic --at vdd=2.0,3.6 --at
iload=0,10u,100u,2m``. The ratios are the sizer's prediction over ngspice's figure, and the rows hold
them within 0.6667 to 1.5.

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed, and why
     - figures after it
   * - 1, commit 4350498
     - UGF, PM and z1 from the nodal equations of GATE, NCC, NRC and VOUT in place of the letter's H(s).
       The letter's p1 assumes gm_pass R_OUT much larger than 1, which fails at VIN 2.0 V and 2 mA.
     - ugf_ratio at VIN 2.0 V and 2 mA 1.08 to 1.14, where it was 2.65 to 5.21. One of 40 ugf_ratio
       points and 3 of 40 z1_ratio points still miss, all at VIN 3.6 V and 10 uA (0.585, and 1.66 to
       4.56), where VCTRL is predicted 0.12 to 0.14 V low.
   * - 2, commit b1d7158
     - The divider's unit from 38.85 to 42.0 um. Its current reached 6.09 uA at fs_cold, where res is low
       and the resistors are cold, over its 5.7 uA share of the ground current.
     - Divider 5.64 uA at fs_cold, ground current 36.53 uA at worst. Predicted noise 80.2 uVrms at worst,
       measured 77.4 uVrms at sf_hot, VIN 3.6 V, with the loop figures within 0.5 deg of attempt 1.
   * - 3, not committed
     - A2's mirror output M2O at its own VSD, solved with R2L, and the diode's VSG at the pair's current.
       At VIN 3.6 V M2O sits at 2.54 V against the diode's 1.01 V and carries 14% more current, where
       the model took a unity mirror.
     - VCTRL error -0.070 to +0.189 V. ugf_ratio 1.032 to 1.260. z1_ratio misses at 1 of 80 points, 0.415
       at sf_hot, VIN 3.6 V, 100 uA, where the pair's current at its source voltage was now the largest
       error.
   * - 4, commit edcf5be
     - As attempt 3, with the pair's current at its own VSB. The tables interpolate current in a straight
       line between VSB rows 1.0 and 1.8 V, which overstated it 2.7 to 4.1 times at the pair's bias. The
       model moves VGS by the threshold's change instead, with the threshold from a parabola through the
       three nearest rows.
     - VCTRL error -0.071 to +0.001 V. ugf_ratio 0.942 to 1.139 and z1_ratio 0.972 to 1.211, all 80 points
       within the rows.
   * - 5, commit 26df664
     - A2's degeneration from two units to one, and R2L from 12 to 16 units (a2_gain 7.6). The crossings
       study found pm_0ua at 44.2 deg at fs_hot_low, VIN 2.0 V, 0 A, where VCTRL rested at 1.04 V and
       M_P2 conducted, with R_C at 1.03 times 1/gm_pass. A trial of R2L at 16 units alone mended it but
       raised VCTRL at 100 uA too, and pm_100ua fell to 42.2 deg at sf_cold_high, VIN 3.6 V.
     - fs_hot_low, VIN 2.0 V, 0 A 65.7 deg with VCTRL 1.362 V. All 96 loop points at the twelve crossings
       lie between 65.7 and 116.0 deg. At the five corners pm_0ua is 67.4 deg at worst and pm_10ua
       88.5 deg. ugf_ratio is 1.032 to 1.212 and z1_ratio 0.972 to 1.111. Every other binding row moved
       by under 0.01 of its figure.

Start-up attempts
~~~~~~~~~~~~~~~~~

Three attempts went at the start-up peak, the binding row startup_peak and the stretch row
startup_overshoot. Each ran ``signoff sim signoff/ldo_sky130.toml startup --schematic`` at the five corners,
VIN 2.0 and 3.6 V, 0 A and 2 mA. Before them the peak was 2.194 V and the overshoot 393.8 mV (ss_hot, VIN
3.6 V, 0 A), with the settle time 26.3 us at worst.

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed, and why
     - figures after it
   * - 6, not committed
     - The soft start, with RSS 24 units (4.4 MOhm), CSS 10.1 pF, and MSS one finger of 6/4 um beside
       MIN2. A small input keeps its capacitance off TAIL.
     - Peak 1.801 V and overshoot 0 mV at all 20 points, settle 34.9 to 44.9 us. But MSS, at 1/11 of
       MIN2's width, needs 0.43 V more VSG for the reference side's current, so FB sat at SS + 0.43 V and
       VOUT rose to 1.77 V by the end of the ramp at ss_hot, VIN 3.6 V. The sizer's soft_start budget
       missed at ff_cold, where SS ended only 201 mV above VREF.
   * - 7, not committed
     - RSS 30 units (5.5 MOhm), so that SS ends 355 mV above VREF at worst, and MSS a copy of MIN2, 11
       fingers of 6/4 um, so that FB follows SS with no offset of size.
     - Peak 1.801 V and overshoot 0 mV, settle 43.4 to 54.0 us. VOUT reaches only 0.77 V by the end of
       the ramp. But MSS's 264 um2 of gate on TAIL cut the fixed-R_C variant's margin at 2 mA from 42.8
       to 27.5 deg (sf_hot, VIN 3.6 V), where that variant crosses at 6 MHz.
   * - 8, commit dc9c16f
     - MSS at the pair's W/L and L = 1 um, 3 fingers of 6/1 um, a fifteenth of the gate area. One finger
       of 6/0.5 um gave the fixed variant 42.4 deg but stretched the settle time to 77.1 us.
     - Peak 1.801 V and overshoot 0 mV at all 20 points, settle 46.7 to 59.3 us, fixed_pm_2ma 41.3 deg.
       At the twelve crossings the peak is 1.8025 V and the overshoot 0 mV at all 48 points. Every
       binding row holds (signoff run of commit dc9c16f), and the ground current rises by 0.2 to 0.3 uA.

startup_overshoot is met at every corner from attempt 6 on, and its stretch row is dropped from the pending
list.

Divider attempts
~~~~~~~~~~~~~~~~

The pending row ``unbuilt:device:divider-res-xhigh-po`` asks for the divider in res_xhigh_po_0p35, poly of
2 kOhm/sq. Three attempts brought the divider alone back to it, with every other resistor left in
res_high_po_0p35, and none holds. The divider study runs them. It copies the project into
build/studies/divider_xhigh/, writes each attempt's divider and operating-point search into the copy, and
runs the benches on the schematic with ``signoff sim``. The figures below come from
``PYTHONPATH=. .venv/bin/python doc/studies/divider_xhigh.py`` on commit 7dff6d1, and the units' figures
from its ``units`` step on commit 0fff7de. With the committed res_high_po divider the same study gives
figures in all 40 loop runs.

Each attempt runs the loop bench at the five corners, VIN 2.0 and 3.6 V and four loads. A run gives no
figure when its operating point does not regulate, when ngspice prints an error, or when its loop gain
is not negative feedback. The units of 5.655 um are 41.5 kOhm at tt. ngspice puts them at 0.850 of
that at ff_cold and fs_cold, where the divider then draws 5.67 uA, within its 5.7 uA share of the ground
current.

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed, and why
     - figures after it
   * - 9, divider study
     - R1 two and R2 one unit of 16.91 um, 124.5 kOhm each, and the benches as they are. The body's
       term 1 - bp2 + bp2 sqrt(1 + (bq2 abs(V) Efac)^2) reaches zero at 200 V across such a unit,
       against 83 V at 5.655 um, because Efac falls with the unit's length.
     - 28 of 40 runs give figures. Five settle off regulation, three measure a loop gain that is not
       negative feedback, and four print "out of range for ^" errors, 11 of the 12 at 2 mA or VIN 2.0 V.
       ngspice's search passes through voltages of 1e160 V and more, where the errors arise, so no unit
       length keeps it inside the model's range.
   * - 10, divider study
     - Six and three units of 5.655 um, and ``.nodeset v(vout)=1.8 v(xdut.fb)=0.6`` in the loop deck.
     - 32 of 40 runs give figures, and all eight that miss are at VIN 2.0 V. Four settle with VOUT at
       1.90 to 2.05 V, two measure a loop gain that is not negative feedback and two print errors.
       ngspice's direct Newton search fails for the block at every analysis. Its dynamic gmin stepping
       then starts every node at 0 V and holds the nodeset only in its first step, and the divider's
       inner nodes leave it as gmin falls.
   * - 11, divider study
     - As 10, with ``optran 0 0 0 100n 300u 0`` in place of the nodeset. Every operating point is then the
       end of a 300 us transient from zero, with no Newton, gmin or source stepping, as if the supplies
       came on at once.
     - All 40 operating points regulate, but z1_ratio misses at 38 of 40 points. The z1 run ties VOUT to
       ground through 1 F, which a transient from zero cannot charge, so its operating point is wrong.
       In the mc bench the transient itself lands on FB at -375 V in sample 5, with VOUT at 3.106 V.

The study's source_steps run, source stepping alone (``.option gminsteps=0`` with the nodeset), gives
figures in 39 of 40 runs. After it
the body's small-signal conductance is lost, so at sf_hot, VIN 3.6 V, 2 mA FB carries none of the probe's
signal and the loop gain stays under 0 dB.

Even where an operating point regulates, two faults of the model in ngspice and the divider's matching
stand against res_xhigh_po. The body is a resistor whose value is an expression of its own voltage, which
ngspice solves as a behavioural source.

- ngspice gives the body no thermal noise. In attempt 11 the divider gives 2.43 uVrms at tt, VIN 2.0 V,
  1 mA, its heads alone, where the res_high_po divider gives 33.62 uVrms. The noise row would read
  63.98 uVrms at worst in place of 77.39 uVrms (sf_hot, VIN 3.6 V), lower only because noise is missing.
- ngspice applies no temperature coefficient to the body. The unit reads 1.149 of tt at ss_hot and sf_hot
  and 0.850 at ff_cold and fs_cold, the res corners' sheet resistance alone. The model file gives the body
  tc1 = -1.47e-3 - 5e-7 rs per K from 25 C, which puts the unit at about 0.88 of tt at ss_hot and 0.99 at
  ff_cold.
- VOUT's spread over mismatch grows four times. res_xhigh_po's mismatch coefficient is 4.64% um against
  res_high_po's 2.06% um, and at 2 kOhm/sq the divider takes 18 um2 of poly against 132 um2. Over 30
  mismatch samples VOUT's sigma/mean is 1.55% in attempt 11 against 0.40% with res_high_po, where the
  stretch row vout_mc allows 0.5%. Three sigma, 4.6%, is past the vout row's 2%.

The divider therefore stays res_high_po_0p35, and the pending row stays.

Supply rejection and load step
------------------------------

Two stretch rows of the specification, psrr and undershoot, miss by far. The regulator feeds a wake-up
receiver, so supply ripple near 100 kHz lands in its band just as the regulator's noise does. On commit
dc9c16f the supply rejection at 100 kHz was 5.68 dB at worst (ss_hot, VIN 2.3 V, 2 mA) against at least
30 dB, and the undershoot after the load step from 0 to 2 mA in 1 us was 365.8 mV (ss_hot, VIN 2.3 V)
against at most 150 mV. This section gives what sets each, holds each expression to ngspice at one point,
and lists the attempts at both rows.

The study script computes both expressions from netlist/sky130/predictions.csv and the description. Run it
from the project's root with ``PYTHONPATH=. .venv/bin/python doc/studies/psrr_step.py``. Its figures below
are for commit d6a9df5. The ngspice figures come from ``signoff sim signoff/ldo_sky130.toml psrr
--schematic --corner tt --at vdd=3.3 --at iload=0,2m`` and ``signoff sim signoff/ldo_sky130.toml step
--schematic --corner tt --at vdd=3.3`` on the netlists of the same commit.

What sets the supply rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Ripple on VIN reaches VOUT through the pass device. Its source moves with VIN, and its gate follows VIN only
through C_gs and the EA's upper output resistance. At VOUT the ripple meets the loop, which answers with the
EA's current through the Miller branch Z_C = R_C + 1/(s C_C). With g_m and g_ds the pass device's, Y_L the
divider's conductance and C_L, G the EA's transconductance and beta = VREF/VOUT, the supply rejection is

.. math::

   \frac{v_{in}}{v_{out}} = \frac{g_m + g_{ds} + Y_L + G \beta \, (g_m Z_C - 1)}{g_m + g_{ds}}
   \approx 1 + G \beta \left(R_C + \frac{1}{s C_C}\right)

The short form holds when g_m Z_C is much larger than 1. At 100 kHz C_C ties GATE to VOUT, so the pass device
sees the whole ripple on its VSG, and only the loop gain through C_C takes it out. With G beta / (2 pi C_C)
the loop's UGF, the rejection is about abs(1 + f_UGF / (j 100 kHz)). The sizer predicts a UGF of 0.3 to 1.0
MHz at the psrr row's points, VIN 2.3 and 3.6 V, 0 A and 2 mA. That gives 10 to 20 dB, and 30 dB would need a
UGF near 3 MHz. The loop already crosses above its second pole, g_m / C_L at 95 to 143 kHz at 0 A, on the zero
z1. Every attempt and trial below that raised the UGF lost margin at 0 or 10 uA.

.. list-table::
   :header-rows: 1

   * - tt, VIN 3.3 V
     - expression
     - short form
     - nodal network
     - ngspice
   * - 0 A
     - 18.65 dB
     - 19.50 dB
     - 18.40 dB
     - 17.87 dB
   * - 2 mA
     - 17.87 dB
     - 18.22 dB
     - 17.65 dB
     - 17.14 dB

The expression reads 0.73 to 0.78 dB above ngspice, a factor of 1.09 in amplitude, and the nodal network
0.51 to 0.53 dB above it.

What sets the undershoot
~~~~~~~~~~~~~~~~~~~~~~~~

At 0 A the pass device carries the divider's 5 uA with VSG at 0.792 V. At 2 mA it needs 1.311 V, so
the load step asks VSG to rise by 0.519 V within 1 us. C_C holds its voltage over the step, so GATE
falls with VOUT and VOUT's drop adds to VSG at once. The rest comes from the EA's current G beta times VOUT's
drop, which charges C_C. That current is at most the EA's tail of 8 uA, which the step never reaches. If C_L
is left out, VOUT's drop is the gate's lag behind the VSG it needs, a first-order lag of tau = C_C / (G beta):

.. math::

   \Delta V_{out} \approx \Delta V_{SG} \, \frac{\tau}{t_r} \left(1 - e^{-t_r / \tau}\right)

With t_r = 1 us and tau = 0.197 us this gives 101.7 mV. The lag alone reads low, because at the start of the
step the pass device is in weak inversion and C_L, 100 pF, supplies the load until VSG has risen. The
study script therefore also steps the two equations C_L dV/dt = I_LOAD - I_PASS(VSG) + G beta V and
C_C dV_C/dt = G beta V, where V is VOUT's drop and VSG is its value at 0 A plus V plus V_C. I_PASS is
log-linear between the predicted VSG at 0, 10 uA, 100 uA, 1 mA and 2 mA. It gives 206.9 mV, against
ngspice's 187.9 mV at tt, VIN 3.3 V, 1.10 times ngspice's figure, where the lag alone gives 0.54 times.

Both rows therefore come down to the loop's speed at the EA's current. A smaller C_C with R_C raised to
keep z1 in place raises the UGF and lowers tau together, and the margin at 0 and 10 uA bounds it.

The step bench takes the step up only. Releasing the load lifts VOUT above 1.98 V at ss_hot, because the
EA lifts GATE with its folding current alone ("Known limits").

Supply-rejection and undershoot attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt changed the description or the sizer and was sized, built and run again as the design
attempts above. Each ran every bench on the schematic at the five corners, VIN and load, with ``signoff sim
signoff/ldo_sky130.toml BENCH --schematic``, on a copy of the project. Attempts 12, 14 and 15 went at the
supply rejection and attempts 13, 16 and 17 at the undershoot. Attempt 15 is kept (commit a20b8f8).

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed, and why
     - figures after it
   * - 12, not committed
     - C_C from 10 to 5 pF, R_C1 from 80 to 160 kOhm and R_C2 from 3 to 6 kOhm. Half of C_C doubles the
       UGF and halves tau, and twice R_C keeps z1 where it was.
     - psrr 10.64 dB and undershoot 328.6 mV at worst. pm_0ua 68.6 deg and pm_10ua 60.3 deg at worst.
       Every binding row holds, with ugf_ratio 1.039 to 1.150 and z1_ratio 0.948 to 1.110. In the step's
       first 0.4 us VOUT now rings at 6 to 8 MHz.
   * - 13, not committed
     - As 12, with C_FF across R1 at a lead of 1.7 (one unit of 12 um, 0.29 pF). Early in the step
       M_P2 is still off, since VCTRL lags by A2's 0.3 us. With M_P2 off at 1 mA the nodal network
       crosses near 11 MHz with 35 deg at C_C 5 pF, against 64.7 deg at 10 pF. The pole at FB, where the
       pair's 0.22 pF meets R1 parallel R2, takes phase there, and C_FF cancels it.
     - psrr 10.75 dB and undershoot 280.9 mV at worst. pm_0ua 74.3 deg and pm_10ua 76.1 deg at worst.
       Every binding row holds, with ugf_ratio 0.956 to 1.138 and z1_ratio 0.909 to 1.064.
   * - 14, not committed
     - As 13, with more EA transconductance: tail 9 uA, folding branches 4.5 uA, the pair at gm/ID 18
       (54 fingers), and its share of the ground current raised from 16 to 18 uA. A tail of 10 uA with
       5 uA folds at gm/ID 17 stopped in the sizer, its ground current 41.24 uA against the budget's 40.
     - psrr 13.54 dB at worst, but pm_10ua falls to 38.5 deg at ff_cold, VIN 3.6 V, and 6 of the 10
       points at 0 A give no figure. There the loop bench's z1 fit leaves a residue of 0.012 to 0.027.
       The undershoot grows to 479.6 mV at sf_hot, VIN 3.6 V, and the ground current to 38.34 uA.
       Rejected.
   * - 15, commit a20b8f8, kept
     - As 13, with C_C 3.75 pF, R_C1 213 kOhm and R_C2 8 kOhm, three quarters of C_C with R_C raised to
       match.
     - psrr 13.00 dB and undershoot 267.5 mV at worst. pm_0ua 72.7 deg and pm_10ua 62.4 deg at worst.
       Every binding row holds (table below).
   * - 16, not committed
     - As 13, with the lead raised from 1.7 to 2.3 (two units, 0.58 pF), for more phase while M_P2 is
       off.
     - undershoot 265.8 mV and psrr 10.88 dB at worst, pm_10ua 71.9 deg. ugf_ratio falls to 0.712, since
       the network of that commit holds no C_FF.
   * - 17, not committed
     - 15 and 16 together.
     - psrr 13.11 dB and undershoot 260.4 mV at worst. pm_10ua 56.7 deg at ff_cold, VIN 3.6 V, and
       ugf_ratio 0.695. Attempt 15 is kept over it. Its margin at 10 uA is 5.7 deg larger and its ratio
       rows lie further inside their limits, for 0.11 dB less rejection and 7.1 mV more undershoot. With
       C_C at a quarter, attempt 17 holds 46.9 deg at 0 A at every corner, so the lead alone carries the
       loop past the row there, and the planted fault cc_quarter is no longer caught. With attempt 15
       the same fault gives 38.3 to 41.2 deg.

The worst figure at each corner, over VIN and load, is below. Before is commit dc9c16f.

.. list-table::
   :header-rows: 1

   * - psrr, dB
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - before
     - 8.17
     - 5.68
     - 10.47
     - 5.79
     - 10.42
   * - 12
     - 13.58
     - 10.64
     - 16.11
     - 10.77
     - 16.06
   * - 13
     - 13.65
     - 10.75
     - 16.15
     - 10.89
     - 16.09
   * - 14
     - 16.79
     - 13.54
     - 19.56
     - 13.71
     - 19.48
   * - 15
     - 15.99
     - 13.00
     - 18.53
     - 13.14
     - 18.48
   * - 16
     - 13.72
     - 10.88
     - 16.19
     - 11.03
     - 16.14
   * - 17
     - 16.05
     - 13.11
     - 18.57
     - 13.26
     - 18.51

Every psrr figure lies at VIN 2.3 V and 2 mA.

.. list-table::
   :header-rows: 1

   * - undershoot, mV
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - before
     - 262.7
     - 365.8
     - 198.5
     - 365.0
     - 196.9
   * - 12
     - 235.5
     - 319.5
     - 178.7
     - 328.6
     - 174.6
   * - 13
     - 203.5
     - 280.9
     - 153.6
     - 279.7
     - 155.0
   * - 14
     - 223.4
     - 363.0
     - 155.3
     - 479.6
     - 138.5
   * - 15
     - 189.7
     - 266.4
     - 147.7
     - 267.5
     - 148.7
   * - 16
     - 193.7
     - 265.8
     - 143.8
     - 264.5
     - 143.8
   * - 17
     - 185.5
     - 258.3
     - 136.7
     - 260.4
     - 138.7

Attempt 15 meets the undershoot row at ff_cold and fs_cold, 4 of its 10 points, and misses it at the other
three corners. No attempt meets either row at every corner, so both stretch rows stay on the pending list
with attempt 15's figures. The ground current is 35.57 uA at worst in every attempt but 14.

Trials on the netlist
~~~~~~~~~~~~~~~~~~~~~

Before the attempts, trials changed a copy of attempt 12's netlists by hand, without the sizer, and ran the
loop, psrr and step benches at the five corners with ``signoff sim``. None was committed. They show which
ways stand against the margin.

.. list-table::
   :header-rows: 1

   * - trial
     - change
     - least PM
     - psrr
     - undershoot
   * - a
     - 5 pF from VIN to GATE, so that GATE follows VIN at 100 kHz
     - 21 deg, 14 of 40 loop runs without a figure
     - 8.95 dB
     - 1276 mV
   * - b
     - A2 at twice its current, with R2L and its degeneration halved, so that VCTRL follows faster
     - 59.0 deg
     - not run
     - 322.4 mV
   * - c
     - pass device of 56 fingers in place of 40
     - 54.9 deg
     - 11.08 dB
     - 361.5 mV
   * - d, e
     - 1 pF and 0.45 pF across R_C1
     - 39.2 and 45.2 deg, some loop runs without a figure
     - not run
     - 304 and 313 mV
   * - f, g, h
     - C_FF of 0.3, 1 and 3 pF across R1
     - 74.3, 58.4 and 38.0 deg
     - 10.75, 11.09 and 12.46 dB
     - 287, 258.6 and 255.9 mV
   * - i
     - C_FF 0.3 pF and the EA pair's gm raised
     - 56.4 deg
     - 13.0 dB
     - 271 mV
   * - k
     - C_FF 0.3 pF and A2 faster, as b
     - 73.8 deg
     - not run
     - 289 mV
   * - l
     - C_C 3.9 pF and R_C three times, without C_FF
     - 51.2 deg
     - 13.0 dB
     - 273 mV
   * - m
     - adaptive bias on attempt 13. A sense device of 6/4 um beside the pass device feeds TAIL, and a
       copy through an NMOS diode sinks current from both folding nodes.
     - 72.9 deg
     - 12.57 dB, worst now at 0 A
     - 282.8 mV, the ground current 4.5 uA higher at 2 mA
   * - m2
     - as m, with a sense device of 6/1 um
     - 73.9 deg
     - 12.6 dB
     - 266.4 mV, the ground current 61.4 uA at 2 mA

A path from VIN to GATE (trial a) makes GATE follow VIN at 100 kHz, but it also couples the load step into
the gate and costs the loop most of its margin. Adaptive bias (m and m2) raises the EA's current only under
load, where the step has already begun, and so moves the undershoot little. The supply rejection rose
only where the loop crossed faster at 100 kHz (trials i and l), and the least margin fell with it.

The fixed-R_C variant
~~~~~~~~~~~~~~~~~~~~~

ldo_fixed_rc, the letter's comparison, has no M_P2 and no control loop, so R_C stays R_C1 + R_C2 at every
load, with the design's C_C. The
smaller C_C of attempts 12 to 17 raises the UGF at high load, where a fixed R_C no longer keeps z1 near it.
The variant's margin at 100 uA fell from 72.0 deg before the attempts to 9.4 deg with attempt 15, and at
2 mA from 41.3 deg to -18.5 deg (tt, VIN 3.6 V). These are stretch rows of the specification that judge
the variant, not the design. The design's own least margins at 100 uA and 2 mA are 81.4 and 92.0 deg
("Results on the schematic"). The
comparison page gives both at every corner.

Known limits
------------

- The rows hold the main loop's margin at 0, 10 uA, 100 uA and 2 mA only, and no row holds a load between
  them. Between 10 uA and 100 uA, while M_P2 is only turning on, the margin falls far below 45 deg at
  -40 C with res and cap high and VIN 3.6 V, on the schematic and further with the laid-out cells
  extracted. A small load step there rings before it settles. The loop stays stable and keeps regulating.
- The soft start sets the settle time, 59.3 us at worst against 100 us. A larger CSS would hold VOUT lower
  during a fast ramp but would spend that margin. No budget of the sizer predicts the settle time, so only
  the start-up bench watches it.
- With a VIN ramp longer than the soft start, VOUT rises up to 27 mV over its final value near the ramp's
  end (1.827 V with a 100 us ramp, "Start-up"). The benches ramp VIN in 10 us only.
- VOUT passes 1.98 V, VOUT plus 10%, after a fast VIN rise or a load release, for tens of microseconds.
  When VIN falls, GATE follows it down. When VIN returns, the EA pulls GATE up with its folding current
  alone, and at 0 A only the divider discharges the load capacitor. A return of VIN from 2.0 V to 3.6 V
  within 1 us therefore lifts VOUT above 1.98 V. Releasing a 2 mA load with the 1 us edge of the
  specification's step does the same at ss_hot, at VIN 2.3 and 3.6 V. No row holds a line transient, and
  the step bench takes the step up only.
- The gm/ID tables read gds along VSB on a straight line. At the EA's NMOS cascode MC2, between the VSB rows
  0 and 0.3 V, the table reads 1.10 to 1.43 times the model's gds, so the EA's output resistance, A0 and
  a1_gain still read low. Between the first two VDS rows above saturation gds can still read up to 5% high
  in sky130, and ``make table-check-all`` does not check that interval.
- The gm/ID tables hold the specification's five corners only, so no budget of the sizer checks the
  crossing corners. Only a run of the crossings study shows a change there.
- On commit edcf5be the A2 model put VCTRL within 8 mV of the schematic's at every corner, VIN and load but ss_hot at VIN
  3.6 V, where it read 60 to 71 mV low. There the mirror output M2O carries a substrate current of 30 nA
  from impact ionisation, 6.7% of its current, which the tables, holding only the channel current, leave out.
- The A2 model carries the pair's threshold up to 0.1 V above the tables' top VSB row of 1.8 V, where the
  pair's sources reach 1.82 V at sf_hot, VIN 3.6 V. The threshold there is within 0.17 mV of ngspice's.
- The nodal network holds the divider with C_FF across R1 and FB's capacitance C_FB, 218 fF from the pair's
  gate capacitance, where an AC run of the schematic at tt, VIN 3.6 V, 10 uA reads 232 fF. It holds the EA's
  transconductance as gm_ea F(s) (1 + M(s))/2. F is the pole of the folding nodes X1 and X2, 29.8 to
  39.9 MHz over the corners, and M the pole of the top mirror's gate node, 5.2 to 6.6 MHz. AC runs of the
  EA cell alone at that point find a lag of 7.5 deg at 1 MHz and 13.2 deg at 1.78 MHz, and the two poles
  give 6.3 and 10.9 deg. The rest is mostly the pair's own lag, which no figure of the tables gives. On
  commit 6142375, ``signoff sim signoff/ldo_sky130.toml loop --schematic`` puts the predicted PM at -0.9 to
  +6.1 deg from the schematic's over the bench's 40 points, where the network with C_FF and C_FB and a flat
  gm read +2.2 to +17.4 deg (commit e65b2e6). The largest misses stay at 10 uA and VIN 3.6 V, +4.3 to
  +6.1 deg. The predicted UGF still reads 1.03 to 1.14 times the schematic's. In the cell the
  transconductance at DC is 54.3 uS against the pair's gm of 57.5 uS, because 5.5% of the pair's current
  goes into the output conductances at the folding node, which the network leaves out. At VIN 2.0 V the EA
  tail also carries 7.75 uA rather than 8 uA at a VSD of 0.29 V.
- Every resistor, the divider's too, is made of res_high_po_0p35 units, where the pending list asks for
  res_xhigh_po in the divider. Before commit 2a541ed every resistor was res_xhigh_po_0p35, and 6 of 40
  runs of the loop bench settled with VOUT at 2.6 to 3.5 V, FB at 137 V or an inner node of R_C1 at
  -1.2e9 V, some with "out of range for ^" errors that void a signoff run. The body of res_xhigh_po,
  rbody (1 - bp2 + bp2 sqrt(1 + (bq2 abs(V) Efac)^2)) with bp2 = -0.1228, turns negative at tens of volts
  across a unit and its current then tends to a constant, so the block's DC equations have false
  solutions. With every unit res_high_po_0p35, whose body is a plain sheet resistance, all 40 runs
  regulate with no error. Three attempts to bring the divider alone back, with longer units, a nodeset of
  VOUT and FB, and a transient operating point, each left runs off regulation or without a figure
  ("Divider attempts"). ngspice also gives that body no thermal noise and no temperature coefficient, and
  VOUT's spread over mismatch would grow four times. Each bench of the block still checks that its operating point
  regulates before it measures.
