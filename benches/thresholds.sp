flash thresholds behind op-amp 2
.include spice/int2.sp
.include spice/flash.sp

.param vcmval=0.6 tper=15.625n tedge=100p
.param dv='0.5/7.5' vstep=4m nstep=16 nsettle=4 nlead=6
.param y2off=0 y2gain=1 y1shift=0

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}
vrefps vrefps 0 {vcmval + 0.25}
rrefp vrefps vrefp 10
vrefns vrefns 0 {vcmval - 0.25}
rrefn vrefns vrefn 10

* pin decoupling and the separate ladder and int2 path, as in the modulator top
xdcp vrefp 0 cap_cmim w=50e-6 l=50e-6 m=2
xdcn vrefn 0 cap_cmim w=50e-6 l=50e-6 m=2
xrlp vrefp vrefpl 0 rppd w=10e-6 l=1e-6 m=2 b=0
xrln vrefn vrefnl 0 rppd w=10e-6 l=1e-6 m=2 b=0
xdclp vrefpl 0 cap_cmim w=50e-6 l=50e-6 m=1
xdcln vrefnl 0 cap_cmim w=50e-6 l=50e-6 m=1

* power-down and int2 reset released
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* bias, with op-amp 1's mirror diode on ib1
xbias ib1 ib2 pd pdb vdd 0 bias
xib1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* op-amp 2 in its network, DAC2 and ELD units held at eight of fifteen high
vhigh high 0 {vdd}
vlow low 0 0
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high high low low low low low low low
+ vrefpl vrefnl pd pdb rst rstb vdd 0 int2_net

* close int2 into a unity-gain inverter with bars equal to R2 (time constant R2 C2, about 8 ns)
xrfp s2p y2n 0 rppd w=1e-6 l=38.42e-6 m=2 b=0
xrfn s2n y2p 0 rppd w=1e-6 l=38.42e-6 m=2 b=0

* y1 staircase, three windows about the thresholds of q0 (rising), q7 (falling) and q14 (rising)
* Each window holds its first level for nsettle cycles, because op-amp 2 takes about four cycles to follow the jump
* between windows. Each level starts 1 ns after a rising edge. y2gain and y2off map y1 to y2 and come from two
* operating points, taken with y1 shifted by 0 and by 14 dv.
.func cyc(t) = floor((t - tper/2 - 1n)/tper)
.func win(n) = min(floor((n - nlead)/(nsettle + nstep)), 2)
.func pos(n) = max(n - nlead - (nsettle + nstep)*win(n) - nsettle, 0)
.func dir(w) = (w == 1) ? -1 : 1
.func lev(n) = (n < nlead) ? -7*dv - nstep*vstep/2 : (win(n) - 1)*7*dv + dir(win(n))*(pos(n) - nstep/2 + 0.5)*vstep
.func ramp(t) = lev(cyc(t) - 1) + (lev(cyc(t)) - lev(cyc(t) - 1))*min(1, (t - tper/2 - 1n - cyc(t)*tper)/tedge)
by1p y1ps 0 v='vcmval + (ramp(time) + y1shift - y2off)/y2gain/2'
by1n y1ns 0 v='vcmval - (ramp(time) + y1shift - y2off)/y2gain/2'
ry1p y1ps y1p 50
ry1n y1ns y1n 50

* 64 MHz clock with 100 ps edges, rising at (n + 1/2) periods
vclks clks 0 pulse(0 {vdd} {tper/2 - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks clk 50

* flash on y2, with 10 fF on each code bit
xflash y2p y2n vrefpl vrefnl clk pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd 0 flash
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f

.options method=gear reltol=1e-4 minbreak=1e-13

.control
set num_threads=1
set wr_singlescale

* map y1 to y2 from two operating points, then rerun with the map applied
* Vectors stay with their own plot, so the first point is carried in a string variable.
op
let low = v(y2p) - v(y2n)
let cm = (v(y2p) + v(y2n))/2*1e3
echo "operating point: y2 common mode $&cm mV"
set lowtext = "$&low"
alterparam y1shift = 0.9333333
reset
op
let low = $lowtext
let high = v(y2p) - v(y2n)
let lead = -7*0.5/7.5 - 16*4e-3/2
let gain = (high - low)/0.9333333
let offset = low - gain*lead
echo "y1 to y2: gain $&gain, offset $&offset V"
alterparam y1shift = 0
alterparam y2gain = $&gain
alterparam y2off = $&offset
reset

* run the three windows, then write the record for the measurement
save v(clk) v(y2p) v(y2n) v(q0) v(q7) v(q14) v(vrefpl) v(vrefnl)
tran 20p 1.06u 0 0.5n
rusage trantime accept
wrdata thresholds.txt v(clk) v(y2p) v(y2n) v(q0) v(q7) v(q14) v(vrefpl) v(vrefnl)
.endc
.end
