* block operating point with the extracted cells, tt, VIN 3.3 V, 2 mA
* Run from the project's root after `make layout` and `signoff run signoff/ldo_sky130.toml --only pex`.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* take the cells without a layout from their schematics
.include netlist/sky130/ldo_ea.spice
.include netlist/sky130/ldo_comp.spice
.include netlist/sky130/ldo_ctrl.spice
.include netlist/sky130/ldo.spice

* take the laid-out cells from signoff's extraction
.include build/signoff/ldo_sky130/netlists/ldo_pass.spice
.include build/signoff/ldo_sky130/netlists/ldo_div.spice
.include build/signoff/ldo_sky130/netlists/ldo_cload.spice
.include build/signoff/ldo_sky130/netlists/ldo_bias.spice

Xdut VIN VOUT VOUT VREF IBIAS VSS ldo
VSUP VIN 0 3.3
VREF VREF 0 0.6
IBIAS VIN IBIAS 1u
ILOAD VOUT 0 2m
VGND VSS 0 0

.control
set num_threads=1
op
print v(vout) v(xdut.bp) v(xdut.bnc) v(xdut.bpc) v(xdut.ss) v(xdut.gate) i(vgnd)
.endc
.end
