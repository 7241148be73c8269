hemdsm common-mode loops of both op-amps in place
* Tian's method at the CMFB gate feed (R9, cms to cmg) of each op-amp. The
* source across R9 shorts it at DC and in the current run, so both sides see
* an ideal series injection. The differential loop is left closed.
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

* op-amp 2, its network and the quantizer
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 int2_net
xflash y2p y2n vrefp vrefn clk pd
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 flash

* bench-only DC paths across C1 and C2. Inductors short the integrators at DC
* and are open above a few kHz. A 1 Gohm resistor would leave int2 without
* DC feedback, and its odd DAC2 code would push y2 to a rail
l1p sump y1n 1k
l1n sumn y1p 1k
l2p s2p y2n 1k
l2n s2n y2p 1k

* loop breaks, series source across each gate feed, shunt source on the sense side
vbk1 xamp1.cmg xamp1.cms dc 0 ac 0
ibk1 0 xamp1.cms dc 0 ac 0
vbk2 xamp2.cmg xamp2.cms dc 0 ac 0
ibk2 0 xamp2.cms dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save y1p y1n y2p y2n vcm xamp1.cms xamp1.cmg xamp2.cms xamp2.cmg vbk1#branch vbk2#branch

* output common mode at the operating point, clk low
op
let cm1_mv = ((v(y1p) + v(y1n)) / 2 - v(vcm)) * 1000
let cm2_mv = ((v(y2p) + v(y2n)) / 2 - v(vcm)) * 1000
echo "cm_error_mv = $&cm1_mv"
echo "cm_error_mv = $&cm2_mv"

* voltage then current injection at op-amp 1, then at op-amp 2
alter vbk1 acmag=1
ac dec 40 10k 3g
alter vbk1 acmag=0
alter ibk1 acmag=1
ac dec 40 10k 3g
alter ibk1 acmag=0
alter vbk2 acmag=1
ac dec 40 10k 3g
alter vbk2 acmag=0
alter ibk2 acmag=1
ac dec 40 10k 3g

* loop gain of each common-mode loop
let tv = -ac1.v(xamp1.cms) / ac1.v(xamp1.cmg)
let ti = (1 + ac2.i(vbk1)) / (-ac2.i(vbk1))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata cm1_clk_low.txt t_re t_im
let tv = -ac3.v(xamp2.cms) / ac3.v(xamp2.cmg)
let ti = (1 + ac4.i(vbk2)) / (-ac4.i(vbk2))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata cm2_clk_low.txt t_re t_im

* the same with clk high, comparators deciding, which changes their input capacitance
alterparam clkhigh=1
reset

* output common mode at the operating point, clk high
op
let cm1_mv = ((v(y1p) + v(y1n)) / 2 - v(vcm)) * 1000
let cm2_mv = ((v(y2p) + v(y2n)) / 2 - v(vcm)) * 1000
echo "cm_error_mv = $&cm1_mv"
echo "cm_error_mv = $&cm2_mv"

* voltage then current injection at op-amp 1, then at op-amp 2
alter vbk1 acmag=1
ac dec 40 10k 3g
alter vbk1 acmag=0
alter ibk1 acmag=1
ac dec 40 10k 3g
alter ibk1 acmag=0
alter vbk2 acmag=1
ac dec 40 10k 3g
alter vbk2 acmag=0
alter ibk2 acmag=1
ac dec 40 10k 3g

* loop gain of each common-mode loop
let tv = -ac5.v(xamp1.cms) / ac5.v(xamp1.cmg)
let ti = (1 + ac6.i(vbk1)) / (-ac6.i(vbk1))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata cm1_clk_high.txt t_re t_im
let tv = -ac7.v(xamp2.cms) / ac7.v(xamp2.cmg)
let ti = (1 + ac8.i(vbk2)) / (-ac8.i(vbk2))
let t = (tv * ti - 1) / (tv + ti + 2)
let t_re = real(t)
let t_im = imag(t)
wrdata cm2_clk_high.txt t_re t_im
.endc
.end
