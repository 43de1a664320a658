Design review table
===================

This table lists every finding of the design review of the architecture, of the second review of the
plan, of the review of the error-amplifier change, of the third turn on the start-up peak and the layout
plan, of the fourth turn on the supply rejection and the load step, and of the crossings study. For each finding you find the case
that fails, its severity, the fix or the reason for none, and the test or run that covers it with its
present result. The fixes themselves are written into the architecture. The figures in the failing cases
are the review's own, unless a row names another run.

Severity
--------

The review of the error-amplifier change gave findings S5 to S9 their severity. The other findings are
graded here by the same rule.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Level
     - Meaning
   * - major
     - A signed-off row could pass while the block fails in use, a required planted fault could go
       uncaught, or the plan as written cannot meet a row at some corner, VIN or load.
   * - minor
     - A budget, margin or check is off, but a row would catch it later and the fix stays inside the plan.
   * - note
     - No fault was shown. The hazard is kept in view where the named bench runs.

Present results
---------------

The present results come from reading prasize/, tests/, signoff/pending, the pass-device note, the
second-review studies and the CI budget note, and from one run of ``make test JOBS=2`` in a fresh clone of
commit 7832a14. The rows below call it the table's run. In it pytest passes 124 tests, ``make pass-check``
passes, and ``signoff run signoff/ldo_sky130.toml`` ends SIGNOFF OPEN with every open item on the pending
list. One row also names a study deck run again for this table. Rows that the sizing changed name their
own runs: ``make size`` on commit 8cad6c9, whose figures the sky130 design note records, and ``prasize
pass-check`` on commit 898876a. Rows that the loop bench covers name the ``.ci/run`` of a fresh clone of
commit 98c9504, whose signoff run measured the loop on the schematic. Rows that the dc, load, line,
dropout, noise, start-up and step benches cover name ``signoff run signoff/ldo_sky130.toml`` on commit
855fcee, which ran every bench on the schematic at every corner with the nodal predictions and the
divider's 42.0 um unit (the benches note, "Results on the schematic"). Rows that the sizer covers name
``prasize size --kit sky130`` on the same commit, whose figures the sky130 design note records. Rows that
the soft start changed name ``signoff run signoff/ldo_sky130.toml`` on commit dc9c16f, which ran every bench
on the schematic at every corner and planted four faults.

"Not built yet" names the row in signoff/pending that holds the cover until it is built. Rows are named for
sky130. Each ``ldo_sky130:spec:`` row has an ``ldo_sg13g2:spec:`` twin. The planted faults that sky130
lists as ``unbuilt:fault:NAME`` stand as ``ldo_sg13g2:faults:NAME`` for SG13G2.

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - R1. M_P2 cannot turn on at VIN 2.0 V
     - At VIN 2.0 V and 2 mA, R_C beside GATE puts M_P2 at 0.87 to 0.97 V, under its abs(Vth) of 0.95
       to 1.3 V. R_VAR is then 38 kOhm (tt, well on source) to 4.3 GOhm (ff -40 C, well on VIN) against
       0.42 kOhm at VIN 3.6 V, so z1_ratio and pm_2ma fail at 2.0 V.
     - major
     - The branch runs VOUT, R_C2, R_C1 with M_P2, NCC, C_C, GATE, so M_P2 sits at VOUT in its own
       n-well tied to its VOUT-side terminal. The sizer checks R_VAR at VIN 2.0 V, 2 mA, ff_cold with
       VCTRL at A2's floor (the architecture, sections The block and Sizing).
     - Built in part. The sizer's mp2 budget passes with a predicted 91.7 degrees at ff_cold, VIN 2.0 V,
       2 mA, VCTRL 0 V and R_VAR 937 Ohm (the sky130 design note). tests/test_size.py holds the budget
       with a case just past it. tests/test_views.py checks that ldo_comp puts R_C on the VOUT side and
       M_P2's well on NRC. The loop bench on the schematic, in the signoff run of commit 26df664, gives
       pm_2ma of 88.6 degrees at worst and z1_ratio at VIN 2.0 V, 2 mA of 0.97 to 0.98 at every corner.
       The rows after extraction wait for the block's layout (pending ``ldo_sky130:spec:pm_2ma``,
       ``ldo_sky130:spec:z1_ratio``).
   * - R2. The table grid cannot hold M_P2's operating point
     - M_P2 carries no DC current, so its VDS is 0, while the grid started at 50 mV and a lookup off
       the grid is an error. Sizing stops at every load. Read at 50 mV, R is 1.2 (ss 125 C) to 2.3
       (ff -40 C) times too high, and a VSB of 0 alone misses the EA pair's source.
     - major
     - VDS points of 0, 5, 10 and 25 mV in the grid with the conductance read at VDS 0, and a VSB axis
       from 0 to 1.8 V (the architecture, section gm/ID tables).
     - ``make table-check-all`` holds M_P2's conductance at VDS 0 from the tables to a 1 mV step either
       side of VDS 0 in a direct ngspice run, at tt for both kits. Built. The ratio is 1.0001 (sky130) and
       1.0003 (sg13g2) in the run that the gm/ID table note names. The check found that sky130's model gds
       leaves out the subcircuit's source and drain resistance, 3% on R_VAR, so the conductance comes from
       the drain current at VDS 0, 5 and 10 mV. tests/test_gmid_table.py covers the VDS 0 lookup and a
       case just past each end of each axis.
   * - R3. The UGF formula ignores z1
     - With z1 = A0 p1 and 1/a = k A0 p1 the true crossover is sqrt(k) A0 p1. The ratio is then 0.58 at
       k = 3 and 0.32 at k = 10, under the ugf_ratio row's 0.6667, and k grows with load.
     - major
     - The UGF is the numerical root of abs(H(jw)) = 1, and the PM comes from the angle of H there (the
       architecture, section Sizing).
     - Built in part. prasize/design/letter.py takes the UGF as the root of abs(L(jw)) = 1.
       tests/test_letter.py holds it to the hand root sqrt(k) A0 p1 at k = 3 and 10 within 1e-6, and a
       factor of 2 or a swapped sign in any term fails a test. The loop bench measures the UGF with
       Tian's probe, held to a two-pole stand-in by hand in tests/test_loop_bench.py (31.162 kHz against
       31.169 kHz). The predictions now come from the nodal equations (finding S5), and on the schematic
       ugf_ratio lies from 1.032 to 1.212 at all 40 points in the signoff run of commit 26df664. The row
       after extraction waits for the block's layout (pending ``ldo_sky130:spec:ugf_ratio``).
   * - R4. Predictions have no VIN axis
     - ugf_ratio and z1_ratio run at VIN 2.0 and 3.6 V, where the pass device moves from VSD 0.2 V to
       1.8 V and R_VAR changes by up to 90 times. One prediction per load and corner cannot match both.
     - major
     - Predictions are keyed by corner, VIN and load, with R and C at the corner's res and cap. The loop
       post script reads SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_ILOAD and fails on a missing key (the
       architecture, section Benches).
     - Built. netlist/sky130/predictions.csv has a row per corner, VIN (2.0, 2.3, 3.3 and 3.6 V) and
       load, with R and C from an ngspice run of each unit at the corner's res and cap. It is committed
       beside sizes.json and held by ``[[rebuilt]]``. The loop bench's post script reads it by
       SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_ILOAD. tests/test_loop_bench.py fails it on a missing file,
       a VIN, load or corner not predicted, and a garbled value. The rows it feeds hold on the schematic
       at every corner, VIN and load in the signoff run of commit 26df664, and wait for the block's layout
       (pending ``ldo_sky130:spec:ugf_ratio``, ``ldo_sky130:spec:z1_ratio``).
   * - R5. pass_w_half could not fail dropout
     - A pass device kept in saturation at 200 mV is about 1,700 to 2,000 um wide. Its dropout is 20 to
       60 mV, and 33 to 112 mV at W/2, so the planted fault that the specification requires is never
       caught.
     - major
     - The pass W is the least that meets the dropout row with the EA's real gate floor at the weakest
       corner, and the sizer predicts dropout at W and at W/2. Regulation rows are measured from
       VOUT + 0.5 V, at least 2.0 V, as the locked limits files state. The limits are unchanged.
     - Built. The sizer picks 40 fingers with the EA's floor at each corner and predicts 189.0 mV
       at sf_hot, and 219.6 to 352.2 mV at 20 fingers. ``prasize pass-check`` on commit 898876a holds
       this to ngspice at every corner: 188.5 mV at sf_hot, within 0.4 mV of the prediction, and 218.9 to
       350.8 mV at 20 fingers. Its tests are in tests/test_pass_check.py. The dropout bench with the real
       EA gives 106.4 to 182.3 mV over the corners, 182.3 mV at sf_hot, in the signoff run of commit
       855fcee. The ``[[fault]]`` pass_w_half is built. It patches the committed sizes to 20 fingers,
       rebuilds the views and is caught by dropout/schematic, 207.8 to 346.9 mV over the corners against
       the sizer's 219.7 to 351.4 mV (``signoff run --only faults`` on commit a2cfc6c).
   * - R6. Faults planted in the description were refused or undone by the sizer
     - Halving W in designs/ldo.toml re-runs sizing, which stops on its own budget, and a crash is no
       catch. Cutting C_C there either builds nothing new or lets the sizer re-pick R_C1 and undo it.
     - major
     - netlist/KIT/sizes.json is a committed, generated view that both faults patch. Their build is
       ``make views layout``, with no sizing and no tables (the architecture, section Sign-off).
     - Built. netlist/sky130/sizes.json is committed and generated, and ``make views`` writes every
       netlist and schematic from it alone, with no sizing and no tables. signoff's ``[[rebuilt]]`` holds
       it to a fresh sizing in every run. The ``[[fault]]`` entries pass_w_half and cc_quarter patch it,
       build with ``make views KIT=sky130`` and run in every signoff run. The block has no layout yet, so
       their build leaves the layout out and their rows' schematic items must fail. Both are caught in
       ``signoff run --only faults`` on commit a2cfc6c.
   * - R7. cc_quarter may not fail pm_0ua
     - Quartering C_C multiplies UGF and z1 by 4 and leaves a alone. With z1 = UGF and UGF a = 1 the PM
       falls from 90 to 53 degrees and the fault is not caught. With z1 = 2 UGF it falls from 73 to
       41 degrees and is caught.
     - major
     - The sizer predicts PM at 0 A with C_C/4 at every corner, recorded before layout. A predicted miss
       stays listed, and z1 is not moved to make the fault catchable.
     - Built. The sky130 design note records the prediction before any layout of the loop. At
       0 A the nodal margin falls from 64.6 to 82.2 degrees to 33.7 to 44.6 degrees with C_C/4, so the
       fault is predicted to be caught at every corner, by 0.4 degrees only at ff_cold, VIN 3.6 V. The
       letter's H(s) gave 30.1 to 39.0 degrees. The ``[[fault]]`` cc_quarter is built and caught by
       pm_0ua/schematic with 26.5 to 37.9 degrees over the corners at 0 A (``signoff run --only faults``
       on commit a2cfc6c). The schematic falls lower than the prediction, whose margins read 2 to 5
       degrees high (the sky130 design note, "Known limits").
   * - R8. Wildcard pending rows hid schematic regressions
     - ``ldo_sky130:spec:pm_0ua*`` covers pm_0ua/schematic as well. Once the schematic met 45 degrees, a
       later drop to 30 degrees stayed OPEN and CI passed.
     - minor
     - When ROW/schematic first passes, its pending row is narrowed to ``NAME:spec:ROW`` without the
       star. The lock allows narrowing.
     - signoff's lock and pending checks on every CI run. Built. The lock check runs in the signoff-run
       stage of ``make test`` and passes 3 of 3 items in the table's run. Once the loop bench met
       pm_0ua, pm_10ua, pm_100ua and pm_2ma on the schematic, their rows were narrowed to
       ``ldo_sky130:spec:pm_0ua`` and so on, which cover only the missing extracted run. A schematic
       below 45 degrees now fails CI. Rows without a passing schematic keep their star.
   * - R9. CI budget measured on the wrong machine size
     - The review's machine has 8 cores and CI may have 2. About 330 sky130 ngspice starts a run at 3.8
       to 4.6 s each make 23 CPU-minutes of model loading alone, 12 minutes wall on 2 cores, and tables
       keyed to the description would be rebuilt in every fault copy.
     - minor
     - The budget is measured as ``taskset -c 0,1 make test`` with the pool at 2 and counts tables, both
       kits and every fault's rebuild. Tables depend on the kit only and sweep every L in one run.
     - The CI budget note from one ``taskset -c 0,1`` run of ``.ci/run`` in a fresh clone. Built for
       what exists. On commit 58345c4 the whole run took 770 s on 2 cores. The gm/ID tables of both kits
       with their noise points took 183 s, built once a kit from the kit file, its limits file and the
       sweep code only. signoff's 245 bench runs on the schematic took 347 s, most of it in the DC
       sweeps, and its three planted faults 168 s. The extracted runs and SG13G2 beyond its tables are not
       built yet (pending ``unbuilt:kit:sg13g2`` and the layout rows).
   * - R10. Start-up with an ideal 2 mA sink
     - At t = 0 with VIN at 0 V an ideal sink pulls 2 mA out of VOUT, whose only DC path is the divider
       of about 360 kOhm. The operating point starts near -720 V, and the run fails or means nothing.
     - major
     - The start-up bench's 2 mA load is a resistor of VOUT / 2 mA, 900 Ohm on sky130 and 600 Ohm on
       SG13G2. The locked rows startup and startup_late_bias say so in both limits files.
     - The start-up bench at 0 A and 2 mA at every corner, VIN 2.0 and 3.6 V. Built. Its 2 mA load is a
       conductance of 2 mA over 1.8 V, and none at 0 A. In the signoff run of commit dc9c16f VOUT settles
       in 46.7 to 59.3 us, worst at ss_hot, VIN 2.0 V, 2 mA, since the soft start now sets the pace.
       tests/test_startup_bench.py holds the settle time to an RC step by hand, tau ln 50, at 0 A and
       2 mA. The row after extraction waits for the block's layout (pending ``ldo_sky130:spec:startup``).

Noted, not shown as faults
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - Replica loop after extraction
     - The loop of A1 and M_P1 cannot be cut in the extracted netlist, so its phase margin cannot be
       measured there.
     - note
     - None, as no fault was shown. Its phase margin is the project's own schematic-level bench, and the
       step and start-up benches show its ringing after extraction.
     - Built for the schematic. benches/sky130/replica_loop.sp cuts the loop between the replica tap and
       A1's gate in a bench-only variant of the cells, and ``prasize confirm`` runs it at every corner,
       VIN 2.0 and 3.6 V, 0 A and 2 mA. The margin is 46.0 degrees at worst (ff_cold, VIN 3.6 V, 0 A),
       over the 45 degrees aimed at (the loop confirmation page, run on commit 26df664).
       tests/test_replica_loop.py holds the probe to a stand-in by hand. The step bench is built, and
       on the schematic its ctrl_swing_mv is 0.0044 mV at worst in the signoff run of commit 26df664.
       After extraction it waits for the block's layout (pending ``ldo_sky130:spec:replica_settle``).
   * - Start-up overshoot against the settle row
     - Only the divider discharges VOUT, with a time constant of about 36 us, so a large start-up
       overshoot could miss the 100 us settle row.
     - note
     - None, as no fault was shown. The startup row measures the settle time, and the stretch row
       startup_overshoot prints the overshoot.
     - The start-up bench at every corner. Built. With the soft start VOUT no longer overshoots, and the
       settle time is 59.3 us at worst against 100 us (ss_hot, VIN 2.0 V, 2 mA, signoff run of commit
       dc9c16f), set by the soft start's ramp rather than by the divider. Before it the settle time was
       26.2 us with an overshoot of 393 mV (commit 855fcee). At the twelve crossing corners it is 60.4 us
       at worst (fs_cold_high, VIN 2.0 V, 2 mA).
   * - Negative thermal noise in signoff
     - A fully-on nfet_g5v0d10v5 gives negative thermal noise in the .noise analysis that signoff runs.
     - note
     - None, as no fault was shown.
     - The noise bench at every corner. Built. Its post script fails a run in which the total or any
       device's source reads negative or nan, and names the device. tests/test_noise_bench.py plants a
       negative resistor in a stand-in and sees the run fail. The block has no fully-on nfet_g5v0d10v5,
       and in the signoff run of commit 855fcee every device's noise is positive at every corner. A
       fully-on nfet_g5v0d10v5 in a scratch deck outside the project read negative.

Second review of the plan
-------------------------

The second-review studies ran cases 1 and 3 on sky130 with the pass device at 40 fingers. Case 2 could not
run, because the replica loop is not built.

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - S1. VIN up before IBIAS over-volts the load
     - With no load, VIN ramps to 3.6 V in 10 us while IBIAS and VREF are still 0, and C_C ties GATE to
       VOUT. The second-review studies, case 1, found VOUT peaking at 2.62 to 2.84 V, and at VIN with
       10 MOhm from GATE to VSS. The planned start-up bench had ideal, early sources and would not show it.
     - major
     - A pfet_g5v0d10v5 holds GATE at VIN while the bias mirror carries no current, which gave a 64 mV
       peak in the same study. The locked row startup_late_bias holds the peak of VOUT to VOUT + 10% with
       IBIAS and VREF arriving 20 us after the ramp.
     - The startup_late bench at every corner, VIN 2.0 and 3.6 V, 0 and 2 mA. Built. In the signoff run
       of commit 26df664 VOUT peaks at 1.802 V at worst (ss_hot, VIN 2.0 V, 0 A) against 1.98 V, and at
       the crossing corners at 1.815 V. GATE
       stays at VIN until the bias arrives, and VOUT creeps to 0.27 to 0.40 V at 0 A before it.
       tests/test_startup_bench.py holds the peak to a second-order stand-in by hand. The row after
       extraction waits for the block's layout (pending ``ldo_sky130:spec:startup_late_bias``).
   * - S2. An oscillating replica loop passes every row after extraction
     - Layout capacitance makes A1 and M_P1 oscillate. M_P2 carries no DC current, so VOUT shows only a
       small tone that the 2% start-up window and every linearised bench miss. The studies did
       not simulate it.
     - major
     - The locked row replica_settle. The step bench prints the largest peak-to-peak swing of VREF_GATE
       and VCTRL over the last 10 us of a 200 us run, at most 5 mV.
     - The step bench after extraction at every corner, VIN 2.0 and 3.6 V. Built for the schematic. In
       the signoff run of commit 26df664 ctrl_swing_mv is 0.0044 mV at worst (ss_hot, VIN 2.0 V) against
       5 mV. tests/test_step_bench.py holds it to sines of known amplitude in both orders and fails a
       ringing case. The replica loop's own margin is 46.0 to 50.7 degrees (``prasize confirm`` on commit
       26df664). The row after extraction waits for the block's layout (pending
       ``ldo_sky130:spec:replica_settle``).
   * - S3. The z1 bench measured R_C C_C, not the loop's zero
     - The zero of the pass stage with its Miller branch is 1/(C_C (R_C - (1 + C_gd/C_C)/gm_pass)). At
       0 A with R_C 20 kOhm it is 2.0 (tt) to 2.75 (ss 125 C) times 1/(R_C C_C), and with 5 kOhm it lies
       in the right half-plane. The planned bench read 1/(R_C C_C) by construction, so z1_ratio passed
       with a wrong or unstable zero.
     - major
     - The sizer predicts z1 with the 1/gm_pass and C_gd terms and holds R_C above that bound. The loop
       bench measures the signed zero from the complex GATE-to-VOUT response, and a right-half-plane zero
       fails (the architecture, section Benches).
     - The z1 measurement on a pass stage with a known answer of either sign, and z1_ratio at every load.
       Built in part. The sizer predicts the signed z1 and its lhp_zero budget holds R_C at least 3.14
       times the bound at every corner, VIN and load of the specification (worst at fs_cold, VIN 2.0 V,
       10 uA). The crossings study found R_C at 1.03 times the bound at fs_hot_low, a corner the
       specification leaves out, before A2's sizes changed (the finding on the crossings below).
       tests/test_letter.py holds the signed zero either side of the bound. The loop bench fits the
       short-circuit transadmittance from GATE to VOUT, whose numerator is that of V(VOUT)/V(GATE), and
       prints the zero with its sign. tests/test_loop_bench.py holds it to stand-ins by hand, +3.9764 MHz
       and -30.629 MHz, and checks that it differs from 1/(R_C C_C). A right-half-plane zero gives a
       negative z1_ratio. On the schematic z1_ratio lies from 0.972 to 1.111 at all 40 points in the
       signoff run of commit 26df664, since the A2 model holds VCTRL within 71 mV (the sky130 design note,
       "Design attempts"). The row after extraction waits for the block's layout (pending
       ``ldo_sky130:spec:z1_ratio``). The study deck
       doc/studies/case3_pz_known_answer.sp checks ngspice's pz alone. Run again for this table, it
       prints zeros at -8.01026 MHz and +105.06 MHz, equal to the closed form.
   * - S4. A five-transistor EA cannot reach the pass device's gate floor
     - At VIN 2.0 V, 2 mA and sf 125 C the 42-finger pass device needs its gate at 0.30 V, and an
       NMOS-pair five-transistor OTA with VREF near 1.4 V bottoms out near 0.55 V. At VIN 3.6 V and 5 uA
       the gate must rise to 2.73 to 2.97 V, above the 1.9 V top of a PMOS-pair five-transistor OTA.
     - major
     - The EA's output range is a sizer budget, checked against the gate range at every corner and VIN.
       A PMOS-input folded cascode with VREF near 0.5 to 0.6 V fits (the architecture, section Error
       amplifier). VREF then multiplies the divider's and pair's noise by 3, so the divider current is
       chosen with noise in view. Finding S7 drops the capacitor across R1 that this fix also named.
     - Built in part. ldo_ea is a PMOS-input folded cascode with VREF at 0.6 V. Its predicted floor is
       0.155 to 0.207 V, and its top clears the zero-load gate by 50 mV at worst (ss_hot, VIN 3.6 V).
       tests/test_size.py holds the ea_range budget with a case just past it. In the signoff run of commit
       855fcee the dropout bench gives 182.3 mV at worst (sf_hot), VOUT lies from 1.7969 to 1.8010 V at
       0 A and 2 mA, VIN 2.0 and 3.6 V, and the noise is 77.4 uVrms at worst (sf_hot, VIN 3.6 V). The
       rows after extraction wait for the block's layout (pending ``ldo_sky130:spec:dropout``,
       ``ldo_sky130:spec:vout``, ``ldo_sky130:spec:noise``).

First landing of the pass device
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - The pass device had 1.6 mV of dropout margin
     - The least W that meets the row gave 42 fingers with 198.4 mV predicted at sf_hot against 200 mV,
       before extraction and with an assumed 0.30 V gate floor. A floor above about 0.31 V, or a few ohms
       of metal outside the budget, fails the row.
     - minor
     - The least count with at most 190 mV predicted at the weakest corner, with the EA's real floor and
       the 10 mV metal share. W/2 must still fail there (the architecture, section Sizing).
     - Built. The sizer's dropout budget picks the least count with at most 190 mV at every corner,
       with each corner's floor (0.155 to 0.207 V) and the metal share, and tests/test_size.py holds it
       with a count one below. It picks 40 fingers, 189.0 mV predicted at sf_hot, and ``prasize
       pass-check`` on commit 898876a measures 188.5 mV there. W/2 fails at every corner. The dropout bench
       with the real EA gives 182.3 mV at sf_hot in the signoff run of commit 855fcee, 7.7 mV over the
       sizer's 190 mV target and 17.7 mV under the row. The row after extraction waits for the block's
       layout (pending ``ldo_sky130:spec:dropout``).

First landing of the loop bench
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - The block's operating point landed on states that no circuit holds
     - With res_xhigh_po units, 6 of 40 loop runs on the schematic settled with VOUT at 2.6 to 3.5 V
       (2.81 V from VIN 2.0 V at tt, 10 uA), FB at 137 V or an inner node of R_C1 at -1.2e9 V, and
       ngspice printed "out of range" errors that void a signoff run. The model's body term
       1 - bp2 + bp2 sqrt(1 + (bq2 abs(V) Efac)^2), with bp2 = -0.1228, turns negative at tens of volts
       across a unit and tends to a constant current, so false solutions exist.
     - major
     - Every resistor is made of res_high_po_0p35 units, whose body is a plain sheet resistance with its
       temperature coefficient (the sky130 design note, "Known limits"). The loop bench's post script
       still fails a run whose VOUT is more than 5% from nominal.
     - Built. In the CI run of commit 98c9504 all 40 loop runs regulate with ngspice's own
       operating-point search and no error. tests/test_loop_bench.py holds the regulation check with a
       case just past 5% either side.
   * - The divider cannot go back to res_xhigh_po
     - With the divider alone in res_xhigh_po_0p35 units, the loop bench gives figures in 28 of 40 runs
       with units of 16.91 um and in 32 of 40 with a nodeset of VOUT and FB. A transient operating point
       regulates all 40 but misses z1_ratio at 38, and in the mc bench it lands on VOUT at 3.106 V. ngspice
       gives the body no thermal noise, so the noise row would read 63.98 in place of 77.39 uVrms, and no
       temperature coefficient. VOUT's sigma/mean over mismatch grows from 0.40% to 1.55%.
     - major
     - None in the model. The divider stays res_high_po_0p35 and the pending row
       ``unbuilt:device:divider-res-xhigh-po`` stays, with the three attempts in the sky130 design note
       ("Divider attempts"). The kit file says why res_xhigh_po is kept out.
     - Not fixed. The divider study, ``PYTHONPATH=. .venv/bin/python doc/studies/divider_xhigh.py`` on
       commit 7dff6d1, gives every figure here. In the same study the committed divider gives figures in
       all 40 loop runs, VOUT's sigma/mean 0.40% and the divider's 33.62 uVrms of noise at tt.

First landing of the other benches
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - Start-up with the bias present overshoots VOUT by up to 393 mV
     - VIN ramps from 0 to 3.6 V in 10 us with VREF and IBIAS present. VOUT follows VIN through the pass
       device and passes 1.764 V at 5.1 to 5.9 us, while GATE trails VIN by 0.5 to 1.4 V. VOUT peaks at
       1.98 to 2.19 V near the end of the ramp, and at 0 A only the divider pulls it back. The peak is
       above the 1.98 V that the specification allows when the bias arrives late, and the startup row
       passes because it measures only the settle time.
     - major
     - A soft start (finding R11 below). The specification now holds the peak as the binding row
       startup_peak.
     - Fixed for the schematic. In the signoff run of commit 855fcee startup_overshoot missed at 15 of 20
       points, 392.7 mV at worst (ss_hot, VIN 3.6 V, 0 A). In that of commit dc9c16f it is 0 mV at all
       20 points, and its stretch row is met.
   * - A 2 mA load step with a 1 us edge dips VOUT by up to 358 mV
     - GATE slews at about 0.8 V/us when the load steps, and VOUT bottoms out 0.3 to 0.7 us into the
       1 us edge, at 1.438 to 1.617 V. VCTRL falls towards 0 V and VREF_GATE moves by less than 4 mV.
       VOUT recovers without overshoot in 2 to 9 us.
     - minor
     - None yet. The stretch row undershoot prints the figure in every signoff run.
     - The step bench at every corner. In the signoff run of commit 855fcee undershoot misses at 10 of
       10 points, 186.1 to 358.0 mV against 150 mV, worst at ss_hot, VIN 2.3 V.
   * - M_P2 conducts at zero load at the cold corners, VIN 2.0 V
     - At fs_cold and ff_cold, VIN 2.0 V and 0 A, VCTRL rested at 0.88 to 0.92 V, about 0.9 V under VOUT.
       M_P2 then lowered R_C at zero load, and the phase margin there was 60.6 degrees against 80.7
       degrees for the fixed-R_C variant (``prasize compare`` on commit 5757f19).
     - minor
     - A2's load R2L from 12 to 16 units and its degeneration from two units to one, which the crossing
       corners also needed (the finding on the crossings below).
     - Fixed. ``prasize compare --kit sky130`` on commit 26df664 gives 80.5 degrees at fs_cold, VIN
       2.0 V, 0 A, and the least margin at 0 A is now 67.4 degrees at sf_hot, VIN 3.6 V, against
       67.6 degrees for the fixed design there. The fixed design misses its stretch row fixed_pm_2ma
       with 42.8 degrees at sf_hot, VIN 3.6 V, where the variable design keeps 90.0 degrees. The EA's
       soft-start input adds gate area on its TAIL node, and the fixed design, which crosses at 5 to
       8 MHz there, falls to 41.3 degrees (signoff run of commit dc9c16f).
   * - pm_0ua fails at a crossing corner, fs_hot_low, VIN 2.0 V
     - The crossings study runs the benches at the twelve combinations of process, temperature and
       passives that the specification's five corners leave out. On commit da4b6e5 the loop at fs_hot_low
       (fs, 125 C, res and cap low), VIN 2.0 V, 0 A crossed at 140.7 kHz with 44.2 degrees, and the z1
       fit found a complex pair of zeros, so signoff would have reported the row as not measured. R2L
       left VCTRL at 1.04 V, M_P2's threshold is 0.65 V at 125 C, so M_P2 conducted and R_C fell to 1.03
       times 1/gm_pass. pm_100ua also fell to 49.6 degrees at sf_cold_high, VIN 3.6 V.
     - major
     - A2's load R2L from 12 to 16 units holds VCTRL near 1.35 V at zero load there, so M_P2 stays off,
       and one unit of degeneration in place of two keeps VCTRL falling fast enough by 100 uA (the
       sky130 design note, "Design attempts", attempt 5). R2L alone raised VCTRL at 100 uA too, and
       pm_100ua fell to 42.2 degrees at sf_cold_high.
     - Fixed for the schematic. On commit 26df664 all 96 loop points at the twelve crossings lie from
       65.7 to 116.0 degrees, and dc, startup, startup_late and step hold their rows there (the sky130
       design note, "Crossing corners"). The sizer's budgets cannot check the crossings, since the
       gm/ID tables hold the five corners only.
   * - The supply rejection at 100 kHz is 6 to 12 dB against 30 dB
     - The loop's UGF is 220 to 300 kHz, so its gain at 100 kHz is only a few times, and the magnitude of 1 + T there
       sets the rejection. The pass stage adds about 2 dB at 0 A. The stretch row psrr asks for 30 dB,
       which needs a loop gain of about 30 at 100 kHz or a supply path that the loop does not carry.
     - minor
     - None yet. Raising the UGF costs ground current, which the wake-up receiver's budget holds. The
       stretch row psrr prints the figure in every signoff run.
     - The psrr bench at every corner, VIN 2.3 and 3.6 V, 0 and 2 mA. In ``signoff sim`` on commit
       a994b13 psrr misses at 20 of 20 points, 5.68 dB at worst (ss_hot, VIN 2.3 V, 2 mA). At tt it
       matches the magnitude of 1 + T from the loop bench within 0.01 dB at 2 mA.

Review of the error-amplifier change
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - S5. The letter's UGF misses ugf_ratio at VIN 2.0 V, 2 mA
     - The ohmic pass device gives gm_pass R_OUT of 0.31 (sf 125 C) to 0.85 (ff -40 C), while the
       letter's p1 assumes it much larger than 1. A nodal solution of the same network crosses at 131 to
       256 kHz against the letter's 577 to 582 kHz, ratios of 2.28 to 4.41 against the row's 1.5.
     - major
     - Predictions come from the nodal equations of the small-signal network, with the letter's p1, z1
       and a printed beside them (the architecture, section Sizing).
     - Built. prasize/design/nodal.py solves the network of GATE, NCC, NRC and VOUT, and predictions.csv
       carries its UGF, PM and z1 with the letter's figures beside them. tests/test_nodal.py holds the
       solution to an ngspice run of the same G, R and C network with Tian's probe. At gm_pass R_OUT = 0.3
       the UGF is 67.68 kHz against 67.68 kHz and the PM 91.773 against 91.773 degrees, where the letter's
       H(s) gives 302.3 kHz. At 14 the UGF is 280.49 against 280.49 kHz. Every term doubled or negated
       fails the test. In the signoff run of commit 855fcee ugf_ratio lay from 0.70 to 1.25 at 39 of 40
       points, and 1.08 to 1.14 at VIN 2.0 V and 2 mA, with one miss at ff_cold, VIN 3.6 V, 10 uA, where
       the sizer's VCTRL was 0.12 to 0.14 V low. With the A2 model mended, the signoff run of commit
       cc1c88f gave 0.942 to 1.139 at all 40 points, and that of 26df664, after A2's sizes changed, 1.032 to
       1.212 (pending ``ldo_sky130:spec:ugf_ratio`` for the
       extracted run).
   * - S6. The EA noise budget left out the folding sinks
     - A 0.30 V floor holds the fold node near 0.15 V, so the 8 uA sinks run near gm/ID 16 and their
       flicker noise exceeds the pair's. The EA is then 26.5 uVrms input-referred, 87.9 uVrms at VOUT
       with VREF 0.6 V and 104.6 uVrms with VREF 0.5 V (sf 125 C, res high), where the plan counted 13
       to 24 uVrms.
     - major
     - Thermal and flicker noise densities in the tables. The sizer predicts the output noise from every
       device at every corner and stops when the budget misses. VREF and the floor are chosen with the
       sinks' noise in view.
     - Built. The gm/ID tables of both kits hold each device's thermal noise, flicker noise at 1 Hz and
       flicker exponent, and ``prasize table-check`` holds them to a direct .noise run (sky130 0.985 and
       0.994, sg13g2 0.994 and 0.990 of the direct figures). The sizer predicts VOUT's noise at 1 mA at
       every corner and VIN 2.0 and 3.6 V and stops over 90 uVrms, the row less 10% for extraction.
       tests/test_noise_prediction.py holds the budget with a case just past it and the prediction to the
       schematic noise bench at tt within 1.2 times. ``prasize size`` predicts 55.9 to 80.2 uVrms, worst
       at sf_hot, VIN 3.6 V, and the bench measures 55.5 to 77.4 uVrms in the signoff run of commit
       855fcee. The sinks MS1 and MS2 carry 53% of the noise power there, as the finding expects, and the
       divider 28%. The row after extraction waits for the block's layout (pending
       ``ldo_sky130:spec:noise``).
   * - S7. A capacitor across R1 saves little noise and breaks ugf_ratio
     - 10 pF across 240 kOhm cuts the divider's share only from 34.4 to 27.8 uVrms. Above 199 kHz it
       lifts the feedback factor towards 1, which moves the measured UGF 2.4 to 3 times and puts
       ugf_ratio near 0.35 to 0.42.
     - major, if taken
     - Dropped from the ways out. Any frequency-dependent feedback needs its term in the loop model.
     - None needed while no such capacitor is drawn. netlist/sky130/ldo_div.spice holds the two
       resistor strings and no capacitor.
   * - S8. The Iq budget missed its own margin
     - The EA needs 16 uA, not 15, and the divider draws 5.7 uA at 125 C with res high. The sum of 16,
       15, 5.7 and 5 uA leaves 8.3 uA against a margin of 10 uA.
     - minor
     - EA 16 uA, A1 with A2 and the replica at most 13 uA, divider 5.7 uA, bias 5 uA and margin 10 uA.
       Iq is checked at every corner with res at its corner.
     - Built. The sizer checks the whole, at most 40 uA, and each part against its share at every
       corner and VIN with res at its corner, and tests/test_size.py holds each with a case just past it.
       It predicts 36.53 uA at worst (fs_cold, VIN 3.6 V), with the EA at 16.00, A1, A2 and the replica at
       10.17, the divider at 5.64 and the bias at 4.71 uA. The divider's worst case falls at the cold
       corners with res low, because of the resistors' temperature coefficient, and its 6.09 uA there
       missed the share until its unit grew from 38.85 to 42.0 um. The dc bench measures 33.1 to 35.4 uA
       at 0 A, worst at fs_cold, VIN 3.6 V, in the signoff run of commit 855fcee, with the 1 uA of IBIAS
       counted. The row after extraction waits for the block's layout (pending ``ldo_sky130:spec:iq``).
   * - S9. EA input headroom checked at the wrong corner and VIN
     - A PMOS tail at 4 uA with its gate at 0.6 V needs a VSG of 1.261 V at ff -40 C (well on VIN), more
       than at fs -40 C. The dropout bench reaches VIN 1.982 V, where 0.12 V is left for the tail.
     - minor
     - The headroom budget at VIN 1.98 V at every corner, with ff -40 C named as the worst corner for a
       PMOS tail.
     - Built. The sizer's ea_headroom budget leaves 105 mV spare on the EA tail at worst
       (ff_cold, VIN 1.98 V), and tests/test_size.py holds it with a case just past it. The dropout bench
       sweeps VIN down to 1.8 V and gives 110.1 mV at ff_cold in the signoff run of commit 855fcee, so
       the EA regulates through VIN 1.98 V there.

Third turn: the start-up peak, and the layout plan
--------------------------------------------------

The third turn of the design review added finding R11 on the start-up peak, and one reviewer read the
layout plan (L1 to L4). L3 and L4 are fixed with the first laid-out cells (the layout note), and L1 and L2
wait for the cells they concern.

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - R11. A normal start-up lifts VOUT over the load's rating
     - In the signoff run of commit 26df664 on the schematic, with IBIAS and VREF present, VOUT follows
       VIN through the pass device while GATE trails VIN by 0.5 to 1.4 V, and peaks at 1.98 to 2.19 V
       (2.19 V at ss_hot, VIN 3.6 V, 0 A). The load is built from 1.8 V devices, and only the stretch
       row startup_overshoot saw it. The EA must charge C_C at VIN's rate once VOUT reaches 1.8 V, which
       takes 4.1 uA at ss_hot, and it gives that current only with FB well above VREF.
     - major
     - A soft start. ldo_bias charges SS from BP into 10.1 pF and ends it through 5.5 MOhm, 0.35 V or
       more above VREF. The EA's soft-start input MSS, beside its VREF device, holds FB to SS while SS
       lies under VREF, so VOUT rises with SS rather than with VIN (the sky130 design note, "Start-up").
       The sizer checks SS's final value at every corner and counts its current in the ground current.
     - Fixed for the schematic. The binding row startup_peak holds at every corner, VIN and load,
       1.801 V at worst (ss_hot, VIN 2.0 V, 0 A, signoff run of commit dc9c16f), and startup_late_bias
       too, 1.801 V. At the twelve crossing corners the peak is 1.8025 V at worst (ss_hot_low, VIN
       2.0 V, 0 A). The planted fault soft_start_removed deletes MSS and is caught by startup_peak at
       2.194 V (ss_hot, VIN 3.6 V, 0 A). tests/test_startup_bench.py holds vout_peak_v to a
       second-order stand-in by hand, one case 2 mV past 1.98 V. The row after extraction waits for
       the block's layout (pending ``ldo_sky130:spec:startup_peak``).
   * - L1. The replica loop loses its margin to layout capacitance
     - At ff_cold, VIN 3.6 V, 0 A the schematic margin is 46.3 to 46.6 degrees. 30 fF on REP gives 43.9
       degrees, 30 fF on VREF_GATE 43.3 and 30 fF on each 40.3. M_P1 placed beside the pass device,
       100 to 200 um from A1, adds about 13 fF a node. replica_settle passes a loop that rings for
       microseconds.
     - major
     - M_P1 stays in ldo_ctrl beside A1, matched by finger, orientation and end dummies. ldo_ctrl brings
       FBR and FBA out on two pins that the top cell joins, and the binding row replica_pm holds the
       margin at 45 degrees after extraction, with 55 aimed at on the schematic.
     - Not built yet. The replica-loop bench runs under ``prasize confirm`` and in the crossings study, not
       under signoff (pending ``ldo_sky130:spec:replica_pm*``).
   * - L2. The common-centroid rule cannot hold for the committed counts
     - sizes.json gives the EA pair 11 fingers a side and the cascodes 1. ABBA needs an even count a
       side, and one unit a side cannot form ABBA at all.
     - major
     - The sizer gives every pair under the rule a count that its array holds, and the layout stops
       with a message naming the device and count. Single-finger cascodes are named outside the rule.
     - Not built yet (pending ``unbuilt:layout:common-centroid-pair``).
   * - L3. The metal check had no limit for li1 and licon, and no rule for a missing input
     - The technology LEF gives DCCURRENTDENSITY for mcon, met1 to met5 and the vias, and none for li1 or
       licon, through which the pass device's current enters every finger.
     - major
     - The kit file's [metal] table lists every conductor and cut on the path, licon1 and li1 included,
       with its limit at 90 C and its source. mcon, met1, via, met2, via2 and met3 come from the
       technology LEF, read from the LEF itself. licon1 and li1 take the project's own figures, half of
       mcon's and met1's scaled by thickness and halved. One factor, 0.28, derates all of them to 125 C.
       The check (the metal check note) reads the GDS, follows the path from the VIN pin through the pass
       device to the VOUT pin, and prints the worst ratio and its place. A conductor without a limit, a
       missing LEF, a LEF without the layer's line and a missing pin label each fail it.
     - Fixed. ``make metal-check`` runs in ``make test`` after the layout build. On commit b94d29e it
       passes ldo_pass with a worst ratio of 0.265, on VOUT's met2 strip, which is 6 x 0.1005 mA in
       2.90 um by hand. tests/test_metal_check.py fails a LEF without met1's line, a missing LEF, a GDS
       without VOUT, a conductor without a limit and a line or via group just past its limit. The top
       cell's path is not built yet (pending ``unbuilt:layout:metal-2ma``).
   * - L4. A derated limit makes the pass_w_half rebuild stop in the layout build
     - At 20 fingers each 0.23 um met1 column carries 0.874 mA/um, over the LEF's limit derated to
       125 C, so a build that stops on the limit reports a build failure rather than a dropout miss.
     - major
     - The build widens each contact column's met1 for its share of the current at the drawn finger
       count, to 0.32 um at least and never past the finger pitch. It always writes the GDS and holds no
       limit itself, and the metal check gives the verdict.
     - Fixed for the pass cell. tests/test_metal_check.py builds it at 20 fingers with Magic and the
       check passes it, worst ratio 0.430 on met1. tests/test_layout_ldo_pass.py draws a cell whose
       columns would need more than the pitch allows and finds it written. The planted fault pass_w_half
       still patches only the schematic and fails dropout there (signoff's faults check on commit
       b94d29e). Its run on the extracted block waits for the top cell.

Fourth turn: supply rejection, the load step and the sizer's split
-------------------------------------------------------------------

The fourth turn studied the two stretch rows that missed by far, psrr and undershoot, and the divider's
resistor type, and reread the sizer's code and ``make run``. The divider's finding stands above, under
"First landing of the loop bench". The attempts and trials are in the sky130 design note, "Supply rejection
and load step".

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - R12. The Miller capacitor carries supply ripple onto VSG
     - psrr is 5.68 dB at 100 kHz at worst (ss_hot, VIN 2.3 V, 2 mA) against at least 30 dB, on the
       schematic in the signoff run of commit dc9c16f, and all 20 points miss. At 100 kHz C_C ties GATE
       to VOUT, so the pass device sees the whole ripple, and only the loop gain through C_C takes it
       out. The rejection is about abs(1 + f_UGF / (j 100 kHz)), and 30 dB needs a UGF near 3 MHz. The
       wake-up receiver's band holds 100 kHz.
     - major
     - C_C from 10 to 3.75 pF with R_C1 and R_C2 raised to keep z1 in place, which raises the UGF. More EA
       transconductance, a path from VIN to GATE and adaptive bias each cost more margin than they
       gained (attempt 14, trials a, m and m2).
     - Not fixed. psrr is 13.00 dB at worst (ss_hot, VIN 2.3 V, 2 mA, in the ``.ci/run`` of a fresh clone of
       commit 915ba48), and the stretch row ``stretch:ldo_sky130:psrr`` stays with that figure. The psrr bench
       runs in every signoff run. The sizer predicts the figure (R18).
   * - R13. The load step rings while M_P2 is still off
     - With C_C halved (attempt 12), VOUT rings at 6 to 8 MHz in the first 0.4 us of the step from 0 to
       2 mA, and the undershoot is 328.6 mV at sf_hot, VIN 3.6 V. VCTRL lags the load by A2's 0.3 us, so
       R_C is still R_C1 + R_C2 at high current, and the nodal network then crosses near 11 MHz with
       35 deg of margin. The pole at FB, the pair's 0.22 pF against R1 parallel R2, takes phase there.
     - major
     - C_FF across R1, sized by the sizer to put FB's pole 1.7 times above its zero from the pair's input
       capacitance (one unit of 12 um, 0.29 pF), drawn in ldo_div.
     - Partly fixed. C_FF took 48.9 mV off the undershoot at sf_hot (attempt 13 against 12). The undershoot is
       267.5 mV at worst (sf_hot, VIN 2.3 V, in the same run), against 365.8 mV before the attempts and 150 mV
       allowed, and ``stretch:ldo_sky130:undershoot`` stays with that figure. tests/test_size.py holds C_FF to
       the pole-zero ratio by hand and the lead just past each bound. ldo_div passes DRC, LVS and extraction
       with C_FF (the same run).
   * - R14. The nodal network left out FB's pole and C_FF
     - The predicted UGF read 0.71 of the loop bench's at tt, VIN 3.6 V, 10 uA with C_FF doubled
       (attempt 16), since the network took the divider as its DC ratio.
     - minor
     - The network holds C_FF and FB's capacitance in the divider's ratio and in its load at VOUT. With
       them alone the predicted PM read up to 17.4 deg high, because the divider's lead had hidden the
       EA's own lag. The network therefore also holds the EA's transconductance with the poles of its
       folding nodes and of its top mirror, from the tables' figures.
     - Fixed. The loop bench on commit 6142375 gives ugf_ratio 1.03 to 1.14 and the predicted PM -0.9 to
       +6.1 deg from the schematic's (the sky130 design note, "Known limits"). tests/test_nodal.py holds
       the network with both capacitors and both poles to ngspice AC runs of G, R and C networks, and
       tests/test_ea_poles.py holds the poles to a hand calculation from the tables and their lag to the
       EA cell in ngspice within 2.5 deg.
   * - R15. A lead capacitor can carry the loop past pm_0ua with C_C at a quarter
     - With C_FF at a lead of 2.3 and C_C 3.75 pF (attempt 17), C_C at a quarter gives 46.9 deg at 0 A at
       every corner, so the planted fault cc_quarter would pass the row it must fail.
     - minor
     - None in the design for the fault's sake. Attempt 15, with a lead of 1.7, is kept for its margin
       at 10 uA and its ratio rows. The cc_quarter patch draws C_C's 3 units at 12.5 um, a quarter of the
       area, since 3 units cannot be cut to a quarter by count.
     - signoff's faults check plants cc_quarter in every run. In the ``.ci/run`` of a fresh clone of
       commit 915ba48 it is caught by pm_0ua/schematic at 38.3 to 41.2 deg, all 10 points at 0 A outside
       the row. The sizer predicts 40.9 to 44.1 deg.
   * - R16. The sizer, the reports and the command in one file, and packages that import each other
     - prasize/design/size.py held the sizing, the budgets, the report tables and the command in 776
       lines. views/render.py held the template helpers and read design/size.py, so design/, gmid/ and
       views/ imported each other in a circle.
     - minor
     - size.py holds the sizing and the budgets, design/report.py the tables and files, and
       design/command.py the command. prasize/templates.py holds render and write_whole, and
       prasize/sizes.py reads sizes.json, for all three packages.
     - Fixed. tests/test_imports.py reads every module of the subpackages and finds no circle, and finds
       a planted one.
   * - R17. ``make run`` changed committed files
     - From a fresh clone ``make run`` left eight committed files under doc/ changed, the commit line of
       the confirm and compare pages and their plots.
     - minor
     - confirm and compare write their pages under build/KIT/ and print where. ``make doc-pages`` writes
       the committed pages under doc/ on purpose.
     - Fixed. tests/test_confirm.py and tests/test_compare.py hold each page to its folder with and
       without ``--doc``.
   * - R18. The sizer did not predict the supply rejection
     - predictions.csv held the loop's UGF, PM and z1 but nothing of the psrr row, so a change to C_C
       or R_C met that row only in the bench.
     - minor
     - The nodal network takes VIN as a source, with the EA's output resistance split between VIN and
       VSS. predictions.csv gains psrr_100k_db, and ``prasize confirm`` prints it beside the psrr bench
       at every corner, VIN 2.3 and 3.6 V, 0 A and 2 mA.
     - Fixed. tests/test_nodal.py holds the nodal figure to an ngspice AC run of a G, R and C network
       within 0.5 dB. A predictions.csv without the column, or with a garbled value, fails the confirm
       run naming the file and key (tests/test_confirm.py). ``make doc-pages`` on commit 915ba48 puts
       the prediction 0.37 to 0.95 dB above ngspice at all 20 points (the loop confirmation page,
       "Supply rejection").

Crossings study
---------------

.. list-table::
   :header-rows: 1
   :widths: 13 29 7 25 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Cover and present result
   * - R19. The replica loop misses replica_pm in the cold with high passives
     - 29.6 deg at ff_cold_high, VIN 3.6 V, 0 A.
     - minor
     - RREPC from two units to one, CREP from one to two.
     - Fixed. Crossings runs on adb90c2: 68.5 deg at least.
   * - R20. The documents were silent on three cases inside the ranges
     - The margin between 10 and 100 uA in the cold with res high, a 1 us VIN return, a 2 mA release.
     - note
     - Stated in the design note's "Known limits".
     - No row covers them.
