Case 3 study: zero of the pass stage with its Miller branch, sky130 tt 27 C, 0 A load
* From the second review of the plan, case 3. Run from the repository root:
*   ngspice -b doc/studies/case3_z1_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include doc/studies/case3_z1_stage.inc
.end
