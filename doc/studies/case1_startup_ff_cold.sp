Case 1 study: VIN up before IBIAS, unbiased EA, sky130 ff -40 C, no load
* From the second review of the plan, case 1. Run from the repository root:
*   ngspice -b doc/studies/case1_startup_ff_cold.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.include doc/studies/case1_startup_stage.inc
.end
