hemdsm power-down current with the clock running
* converting at +0.5 of full scale from the release of int1 (about 275 ns) to 385 ns, so every latch
* holds a real decision and the summing nodes carry the input, then power-down for 2 us, because the
* leakage still rises for about 0.75 us after pd and the current is read over the last 64 cycles
.param vd=0.25 amp=0 fin=1meg tpd=10n tsleep=385n
.include benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
save i(vdd) i(vrefp) i(vrefn) i(vinp)
tran 0.5n 2.4u
wrdata currents.txt i(vdd) i(vrefp) i(vrefn) i(vinp)
.endc
.end
