hemdsm op-amp 1 loop gain in the first integrator
* Tian's method: a series voltage source and a shunt current source at each
* input pin of op-amp 1, driven antiphase, so the differential loop is broken
* with the real loading kept on both sides
.include spice/core.sp
.include spice/int2.sp
.include spice/flash.sp

.param vcmval=0.6

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}

* references through the 10 ohm source impedance of the datasheet
vrefp vrefps 0 {vcmval + 0.25}
vrefn vrefns 0 {vcmval - 0.25}
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10

* controls
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vclk clk 0 0

* unit bits, eight of sixteen high and seven of fifteen high
vhigh high 0 {vdd}
vlow low 0 0

* bias
xbias ib1 ib2 pd pdb vdd 0 bias

* op-amp 1 and its network, inputs at vcm
xamp1 ap an y1p y1n vcm ib1 pd pdb vdd 0 opamp
xnet1 vcm vcm sump sumn y1p y1n y2p y2n
+ high high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 core_net

* loop break at the op-amp 1 inputs
vbp ap sump dc 0 ac 1
vbn an sumn dc 0 ac -1
ibp 0 sump dc 0 ac 0
ibn 0 sumn dc 0 ac 0

* second integrator and the quantizer as load
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 int2_net
xflash y2p y2n vrefp vrefn clk pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 flash

* bench-only DC path across C1. Inductors short the integrator at DC and are
* open above a few kHz. A 1 Gohm resistor would leave it without DC feedback
l1p sump y1n 1k
l1n sumn y1p 1k

* bench-only damping across C2, which also gives int2 its DC feedback. With
* int2 integrating, the resonator Rg closes a second loop around op-amp 1 that
* notches the loop gain at the NTF zero near 1.16 MHz and hides the margin
xd2p s2p y2n 0 rppd w=1e-6 l=3.5e-6 m=1 b=0
xd2n s2n y2p 0 rppd w=1e-6 l=3.5e-6 m=1 b=0

.control
set num_threads=1
save ap an sump sumn y1p y1n vbp#branch vbn#branch

* voltage injection, then current injection. The sweep starts at 100 kHz, above
* the rising 0 dB crossing of the integrator's loop gain near 20 kHz
ac dec 40 100k 3g
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=-1
ac dec 40 100k 3g

* differential loop gain
let tv = -(ac1.v(sump) - ac1.v(sumn)) / (ac1.v(ap) - ac1.v(an))
let ifwd = -(ac2.i(vbp) - ac2.i(vbn)) / 2
let iret = 1 + (ac2.i(vbp) - ac2.i(vbn)) / 2
let ti = iret / ifwd
let t = (tv * ti - 1) / (tv + ti + 2)

* op-amp gain with its load, from the voltage injection run
let a = (ac1.v(y1p) - ac1.v(y1n)) / (ac1.v(ap) - ac1.v(an))

* write both for the margin script
let t_re = real(t)
let t_im = imag(t)
let a_re = real(a)
let a_im = imag(a)
set wr_singlescale
set wr_vecnames
wrdata loop1.txt t_re t_im a_re a_im
.endc
.end
