hemdsm -3 dBFS tone, 256-cycle record
* 3 periods in 256 cycles puts the tone on bin 3 (750 kHz) of a coherent record
.param vd=0 amp=0.35355 fin=750k tpd=10n tsleep=1
.include benches/fixture.inc

* the default truncation tolerance, because trtol 10 lowered this record's SNDR by about 4 dB
.options trtol=7

.control
set num_threads=1
set wr_singlescale
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(xdut.d15) v(xdut.xcore.xnet_vrp1) v(xdut.xcore.xnet_vrn1) i(vdd) i(vrefp)
tran 0.5n 4.8u
rusage trantime accept
shell python3 $ROOT/benches/cputime.py
wrdata codes.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
wrdata nodes.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(xdut.d15) v(xdut.xcore.xnet_vrp1) v(xdut.xcore.xnet_vrn1)
wrdata supply.txt i(vdd) i(vrefp)
.endc
.end
