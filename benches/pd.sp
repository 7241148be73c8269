hemdsm power-down current with the clock running
.param vd=0 amp=0 fin=1meg tpd=1
.include benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
save i(vdd) i(vrefp) i(vrefn)
tran 0.5n 0.5u
wrdata currents.txt i(vdd) i(vrefp) i(vrefn)
.endc
.end
