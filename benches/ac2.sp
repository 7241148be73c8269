hemdsm op-amp 2 loop gain in the second integrator
* Tian's method: a series voltage source and a shunt current source at each
* input pin of op-amp 2, driven antiphase, so the differential loop is broken
* with the real loading kept on both sides
.include spice/core.sp
.include spice/int2.sp
.include spice/flash.sp

.param vcmval=0.6 clkhigh=0

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}

* references through the 10 ohm source impedance of the datasheet
vrefp vrefps 0 {vcmval + 0.25}
vrefn vrefns 0 {vcmval - 0.25}
rrefp vrefps vrefp 10
rrefn vrefns vrefn 10

* controls, comparators in reset while clk is low
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vclk clk 0 {clkhigh * vdd}

* unit bits, eight of sixteen high and seven of fifteen high
vhigh high 0 {vdd}
vlow low 0 0

* bias
xbias ib1 ib2 pd pdb vdd 0 bias

* op-amp 1 and its network, inputs at vcm
xamp1 sump sumn y1p y1n vcm ib1 pd pdb vdd 0 opamp
xnet1 vcm vcm sump sumn y1p y1n y2p y2n
+ high high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 core_net

* op-amp 2 and its network
xamp2 ap an y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 int2_net

* loop break at the op-amp 2 inputs
vbp ap s2p dc 0 ac 1
vbn an s2n dc 0 ac -1
ibp 0 s2p dc 0 ac 0
ibn 0 s2n dc 0 ac 0

* quantizer
xflash y2p y2n vrefp vrefn clk pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 flash

* bench-only damping across C1, which also gives int1 its DC feedback. With
* int1 integrating, the resonator Rg closes a second loop around op-amp 2 that
* notches the loop gain at the NTF zero near 1.16 MHz and hides the margin
xd1p sump y1n 0 rppd w=1e-6 l=7e-6 m=1 b=0
xd1n sumn y1p 0 rppd w=1e-6 l=7e-6 m=1 b=0

* bench-only DC path across C2. Inductors short the integrator at DC and are
* open above a few kHz. A 1 Gohm resistor would leave int2 without DC
* feedback, and its odd DAC2 code would push y2 to a rail
l2p s2p y2n 1k
l2n s2n y2p 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ap an s2p s2n y2p y2n vbp#branch vbn#branch

* voltage then current injection, clk low. The loop gain rises through 0 dB
* between 80 and 134 kHz, because C2 opens the feedback at DC, so the sweep
* starts at 500 kHz
ac dec 40 500k 3g
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=-1
ac dec 40 500k 3g

* differential loop gain and op-amp 2 gain with its load
let tv = -(ac1.v(s2p) - ac1.v(s2n)) / (ac1.v(ap) - ac1.v(an))
let ifwd = -(ac2.i(vbp) - ac2.i(vbn)) / 2
let iret = 1 + (ac2.i(vbp) - ac2.i(vbn)) / 2
let ti = iret / ifwd
let t = (tv * ti - 1) / (tv + ti + 2)
let a = (ac1.v(y2p) - ac1.v(y2n)) / (ac1.v(ap) - ac1.v(an))
let t_re = real(t)
let t_im = imag(t)
let a_re = real(a)
let a_im = imag(a)
wrdata loop2_clk_low.txt t_re t_im a_re a_im

* comparators deciding, which changes their input capacitance
alterparam clkhigh=1
reset
ac dec 40 500k 3g
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=-1
ac dec 40 500k 3g

* differential loop gain and op-amp 2 gain with its load
let tv = -(ac3.v(s2p) - ac3.v(s2n)) / (ac3.v(ap) - ac3.v(an))
let ifwd = -(ac4.i(vbp) - ac4.i(vbn)) / 2
let iret = 1 + (ac4.i(vbp) - ac4.i(vbn)) / 2
let ti = iret / ifwd
let t = (tv * ti - 1) / (tv + ti + 2)
let a = (ac3.v(y2p) - ac3.v(y2n)) / (ac3.v(ap) - ac3.v(an))
let t_re = real(t)
let t_im = imag(t)
let a_re = real(a)
let a_im = imag(a)
wrdata loop2_clk_high.txt t_re t_im a_re a_im
.endc
.end
