hemdsm DC code at -0.5 of full scale
.param vd=-0.25 amp=0 fin=1meg tpd=10n tsleep=1
.include benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(xdut.d15) v(xdut.xcore.xnet_vrp1) v(xdut.xcore.xnet_vrn1)
tran 0.5n 1.53u
rusage trantime accept
shell python3 $ROOT/benches/cputime.py
wrdata codes.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
wrdata nodes.txt v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(xdut.d15) v(xdut.xcore.xnet_vrp1) v(xdut.xcore.xnet_vrn1)
.endc
.end
