Start-up peak study: the block with and without its soft start, 10 us ramp, sky130 ss 125 C
* Run from the repository root: ngspice -b doc/studies/startup_peak_ss_hot.sp
.param ramp=10u
.include doc/studies/startup_peak_block.inc

.control
set num_threads=1
tran 10n 60u 0 20n
let lag_a = v(vin) - v(xa.gate)
let iea_a = i(v.xa.vea)
meas tran peak_a max v(vouta) from=0 to=60u
meas tran peak_b max v(voutb) from=0 to=60u
meas tran when_a when v(vouta)=1.8 rise=1
meas tran lag_at_cross find lag_a at=when_a
meas tran iea_at_cross find iea_a at=when_a
meas tran lag_at_6u find lag_a at=6u
meas tran lag_at_9u find lag_a at=9u
meas tran iea_at_6u find iea_a at=6u
meas tran iea_at_9u find iea_a at=9u
meas tran iea_most max iea_a from=4u to=10u
meas tran vout_a_10u find v(vouta) at=10u
meas tran vout_b_10u find v(voutb) at=10u
meas tran ss_b_10u find v(xb.ss) at=10u
.endc
.end
