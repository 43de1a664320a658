Case 1 study: VIN up before IBIAS, unbiased EA, sky130 tt 27 C, no load
* From the second review of the plan, case 1. Run from the repository root:
*   ngspice -b doc/studies/case1_startup_tt.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include doc/studies/case1_startup_stage.inc
.end
