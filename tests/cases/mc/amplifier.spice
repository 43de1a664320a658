* output stand-in on an ideal amplifier and divider
* A test circuit only: VOUT (1 + gain beta + r_out/(r_top + r_bottom)) = gain VREF - r_out I_load,
* with beta = r_bottom/(r_top + r_bottom).
.param gain = 1k r_out = 1k r_top = 120k r_bottom = 59k r_bias = 100k

.subckt ldo VIN VOUT SENSE VREF IBIAS VSS
* amplify VREF against the divider's tap
EAMP DRIVE VSS VREF FB {gain}
ROUT DRIVE VOUT {r_out}
RTOP SENSE FB {r_top}
RBOTTOM FB VSS {r_bottom}

* bias input
RBIAS IBIAS VSS {r_bias}
.ends ldo
