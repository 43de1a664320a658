* Start-up peak study circuit: two copies of the block on one VIN ramp of {ramp}, sky130 ss 125 C,
* res and cap high. Included by startup_peak_ss_hot.sp and startup_peak_ss_hot_slow.sp, which set ramp.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp 125
.include netlist/sky130/ldo_pass.spice
.include netlist/sky130/ldo_ea.spice
.include netlist/sky130/ldo_comp.spice
.include netlist/sky130/ldo_ctrl.spice
.include netlist/sky130/ldo_div.spice
.include netlist/sky130/ldo_bias.spice
.include netlist/sky130/ldo_cload.spice

* wire the block as ldo does, with a meter in the EA's output
.subckt ldo_metered VIN VOUT VREF IBIAS SSIN VSS
XPASS VIN GATE VOUT VSS ldo_pass
XEA VIN VREF FB GATEEA IBIAS BP BPC BNC SSIN VSS ldo_ea
VEA GATEEA GATE 0
XCOMP VOUT NRC NCC GATE VCTRL VSS ldo_comp
XCTRL VIN VREF GATE VREF_GATE VCTRL IBIAS BP BPC BNC VSS ldo_ctrl
XDIV VOUT FB VSS ldo_div
XBIAS VIN IBIAS BP BPC BNC GATE SS VSS ldo_bias
XCLOAD VOUT VSS ldo_cload
.ends ldo_metered

* ramp the supply, reference and bias present
VSUP VIN 0 PWL(0 0 {ramp} 3.6)
VREF VREF 0 0.6
IBIASA VIN IBIASA 1u
IBIASB VIN IBIASB 1u

* hold the soft-start input off in copy A with its gate at VIN
XA VIN VOUTA VREF IBIASA VIN 0 ldo_metered
* join the soft-start input to SS in copy B, as ldo does
XB VIN VOUTB VREF IBIASB XB.SS 0 ldo_metered
