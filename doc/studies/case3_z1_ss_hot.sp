Case 3 study: zero of the pass stage with its Miller branch, sky130 ss 125 C, 0 A load
* From the second review of the plan, case 3. Run from the repository root:
*   ngspice -b doc/studies/case3_z1_ss_hot.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 125
.include doc/studies/case3_z1_stage.inc
.end
