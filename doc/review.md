# Review table

Each finding of the design review of the architecture (R1 to R10), and of the second review of the plan
(S1 to S3), with the test or run that covers it. "Not built yet" names the part that will build the cover;
its row stays in signoff/pending until then.

## Design review of the architecture

| finding | what covers it | state |
|---|---|---|
| R1. M_P2 cannot turn on at VIN 2.0 V | The sizer's R_VAR budget test at VIN 2.0 V, 2 mA, ff_cold, VCTRL at A2's floor, with one case just past it; the loop bench's z1 at VIN 2.0 and 3.6 V. | Not built yet: sizing (pending `unbuilt:sizing`), loop bench (pending `ldo_sky130:spec:z1_ratio*`). |
| R2. The table grid cannot hold M_P2's operating point | Tables with VDS 0, 5, 10, 25 mV and a VSB axis; a lookup of M_P2's conductance at VDS 0 against a direct ngspice operating point. | Not built yet: gm/ID tables (pending `unbuilt:gmid-tables`). |
| R3. The UGF formula ignores z1 | UGF as the numerical root of abs(H(jw)) = 1; a hand-checked case with z1 below A0 p1. | Not built yet: sizing (pending `unbuilt:sizing`). |
| R4. Predictions have no VIN axis | Predictions keyed by corner, VIN and load; post-script tests (a missing key fails; a VIN not predicted fails). | Not built yet: sizing and the loop bench (pending `unbuilt:sizing`, `ldo_sky130:spec:ugf_ratio*`). |
| R5. pass_w_half could not fail dropout | `make pass-check` (`prasize pass-check --kit sky130`): ngspice at the dropout point at the five corners of the specification; it fails unless the description's finger count is the least that meets the dropout row at the weakest corner. doc/pass_device.md records the predicted dropout at W and at W/2 before any layout. The fault itself: signoff's [[fault]] pass_w_half. | Pass W: built, run in `make run`; tests in tests/test_pass_check.py. Fault: not built yet (pending `unbuilt:fault:pass_w_half`). |
| R6. Faults planted in the description were refused or undone by the sizer | sizes.json, a committed generated view that both faults patch; build `make views layout`. | Not built yet: sizing writes sizes.json (pending `unbuilt:sizing`, `unbuilt:fault:pass_w_half`, `unbuilt:fault:cc_quarter`). |
| R7. cc_quarter may not fail pm_0ua | The sizer's PM prediction at 0 A with C_C/4 at every corner, recorded before layout; the [[fault]] cc_quarter. | Not built yet: sizing and the fault (pending `unbuilt:fault:cc_quarter`). |
| R8. Wildcard pending rows hid schematic regressions | signoff's lock and pending checks in every `signoff run` of `make test`; `NAME:spec:ROW*` narrowed to `NAME:spec:ROW` when ROW/schematic first passes. | Lock check: runs in CI now. Narrowing: no /schematic row exists yet (benches not built). |
| R9. CI budget measured on the wrong machine size | doc/ci-budget.md from `taskset -c 0,1 make test` with JOBS=2. | Measured for what is built (doc/ci-budget.md); tables and both kits not built yet. |
| R10. Start-up with an ideal 2 mA sink | The start-up bench's 2 mA load as a 900 Ohm resistor (sky130), 600 Ohm (SG13G2). | Not built yet: start-up bench (pending `ldo_sky130:spec:startup*`). |
| Noted: replica loop cannot be cut after extraction | Its own schematic-level phase-margin bench; step and start-up after extraction. | Not built yet (issue on benches). |
| Noted: start-up overshoot against the 100 us settle row | The start-up bench at every corner. | Not built yet (pending `ldo_sky130:spec:startup*`). |
| Noted: fully-on nfet_g5v0d10v5 gives negative thermal noise | No fully-on nfet_g5v0d10v5 switch in a noise path; the noise bench. | Not built yet (pending `ldo_sky130:spec:noise*`). |

## Second review of the plan

Cases found by reading the plan; each run as a short sky130 study (doc/studies/second_review.md, with
the commands that made every figure).

| case | what the study showed | rule for the part that builds it | state |
|---|---|---|---|
| S1. With VIN up before IBIAS, the pass device turns on and over-volts the load | Held, and worse: with GATE held only by an unbiased EA, VOUT peaks at 2.62 to 2.84 V (PMOS mirror load; tt 27 C, ff -40 C, sf 125 C) and reaches VIN 3.6 V with 10 MOhm from GATE to VSS; with GATE held at VIN, 64 mV. | A pfet_g5v0d10v5 pulls GATE to VIN whenever the bias mirror carries no current. The start-up bench also runs IBIAS and VREF arriving after VIN, and prints the peak of VOUT. | Not built yet: EA and bias (pending `ldo_sky130:spec:startup*`). |
| S2. An oscillating replica loop passes every row after extraction | Not simulated: the replica loop (A1, M_P1) is not built. | Extracted transients at every corner, VIN and load disturb the replica loop and print the residual swing of VREF_GATE, VCTRL and VOUT late in the run; a swing that has not died out fails. | Not built yet: ldo_ctrl and the step and start-up benches (pending `ldo_sky130:spec:startup*`, `unbuilt:bench:step`). |
| S3. The z1 bench measures R_C times C_C, not the loop's zero | Held, and larger: at 0 A the real zero is 2.0 (tt 27 C) to 2.75 (ss 125 C) times 1/(2 pi R_C C_C) with R_C 20 kOhm, C_C 2 pF; with R_C 5 kOhm it lies in the right half-plane, while the voltage-equality bench still reads 1/(2 pi R_C C_C). | The sizer predicts z1 from gm_pass, R_C, C_C and the pass device's C_gd, and holds R_C above (1 + C_gd/C_C)/gm_pass with margin at every corner, VIN and load. The loop bench measures z1 as the signed zero of the GATE-to-VOUT transfer (ngspice pole-zero analysis on the same netlist); a right-half-plane zero fails z1_ratio. | Not built yet: sizing and the loop bench (pending `ldo_sky130:spec:z1_ratio*`). |
