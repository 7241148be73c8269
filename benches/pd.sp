hemdsm power-down current with the clock running
* 40 cycles converting at +0.5 of full scale, so every latch holds a real decision, then power-down
.param vd=0.25 amp=0 fin=1meg tpd=10n tsleep=635n
.include benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
save i(vdd) i(vrefp) i(vrefn) i(vinp)
tran 0.5n 1.9u
wrdata currents.txt i(vdd) i(vrefp) i(vrefn) i(vinp)
.endc
.end
