Case 1 study: VIN up before IBIAS, unbiased EA, sky130 sf 125 C, no load
* From the second review of the plan, case 1; the hot corner with the fast PMOS, added because
* the peak follows |Vth|. Run from the repository root:
*   ngspice -b doc/studies/case1_startup_sf_hot.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp 125
.include doc/studies/case1_startup_stage.inc
.end
