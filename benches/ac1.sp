hemdsm op-amp 1 loop gain in the first integrator
* Tian's method: a series voltage source and a shunt current source at each
* input pin of op-amp 1, driven antiphase, so the differential loop is broken
* with the real loading kept on both sides
.include spice/core.sp
.include spice/int2.sp
.include spice/flash.sp

.param vcmval=0.6

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}
vrefp vrefp 0 {vcmval + 0.25}
vrefn vrefn 0 {vcmval - 0.25}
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
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp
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

.control
set num_threads=1
save ap an sump sumn y1p y1n vbp#branch vbn#branch

* voltage injection, then current injection
ac dec 40 10k 3g
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=1
alter ibn acmag=-1
ac dec 40 10k 3g

* differential loop gain
let tv = -(ac1.v(sump) - ac1.v(sumn)) / (ac1.v(ap) - ac1.v(an))
let ifwd = -(ac2.i(vbp) - ac2.i(vbn)) / 2
let iret = 1 + (ac2.i(vbp) - ac2.i(vbn)) / 2
let ti = iret / ifwd
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)

* op-amp gain with its load, from the voltage injection run
let a = (ac1.v(y1p) - ac1.v(y1n)) / (ac1.v(ap) - ac1.v(an))
let adb = db(a)

meas ac fugf when adb=0 cross=last
meas ac fcross when tdb=0 cross=last
meas ac phcross find tph when tdb=0 cross=last
let phw = phcross - 360 * floor((phcross + 180) / 360)
let pm = 180 + phw
let ugf = fugf / 1e6
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end
