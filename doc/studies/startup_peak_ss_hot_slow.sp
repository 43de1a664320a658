Start-up peak study: the block with and without its soft start, 100 us ramp, sky130 ss 125 C
* Run from the repository root: ngspice -b doc/studies/startup_peak_ss_hot_slow.sp
.param ramp=100u
.include doc/studies/startup_peak_block.inc

.control
set num_threads=1
tran 10n 200u 0 20n
meas tran peak_a max v(vouta) from=0 to=200u
meas tran peak_b max v(voutb) from=0 to=200u
meas tran when_a when v(vouta)=1.8 rise=1
.endc
.end
