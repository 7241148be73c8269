* flash quantizer testbench
.include spice/flash.sp
.include spice/int2.sp

.param vcm_v=0.6 vrefp_v=0.85 vrefn_v=0.35 dv='(vrefp_v-vrefn_v)/7.5'
.param tper=15.625n tedge=100p
.param vstep=3m nstep=24 nlead=4 nwin=15
.param ncode='nlead+nwin*nstep'
.param tclkstop='(ncode+1)*tper+0.3n' tpd='tclkstop+2n'
.param y2off=0 y2gain=1 y1shift=0
.options method=gear reltol=1e-4 minbreak=1e-13

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm_v}
vrefps vrefps 0 {vrefp_v}
rrefp vrefps vrefp 10
vrefns vrefns 0 {vrefn_v}
rrefn vrefns vrefn 10

* pin decoupling and the separate ladder and int2 path, as in the modulator top
xdcp vrefp vss cap_cmim w=50e-6 l=50e-6 m=2
xdcn vrefn vss cap_cmim w=50e-6 l=50e-6 m=2
xrlp vrefp vrefpl vss rppd w=10e-6 l=1e-6 m=2 b=0
xrln vrefn vrefnl vss rppd w=10e-6 l=1e-6 m=2 b=0
xdclp vrefpl vss cap_cmim w=50e-6 l=50e-6 m=1
xdcln vrefnl vss cap_cmim w=50e-6 l=50e-6 m=1

* bias, with op-amp 1's mirror diode on ib1
vrst rst 0 0
vrstb rstb 0 {vdd}
xbias ib1 ib2 pd pdb vdd vss bias
xib1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* op-amp 2 in its network, DAC2 and ELD units held at eight of fifteen high
vhigh high 0 {vdd}
vlow low 0 0
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd vss opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high high low low low low low low low
+ vrefpl vrefnl pd pdb rst rstb vdd vss int2_net

* close int2 into a unity-gain inverter with bars equal to R2 (time constant R2 C2, about 8 ns)
xrfp s2p y2n vss rppd w=1e-6 l=38.42e-6 m=2 b=0
xrfn s2n y2p vss rppd w=1e-6 l=38.42e-6 m=2 b=0

* staircase of differential levels at y2, a window of nstep cycles about each threshold
* Comparators 1, 3, ... 15 see rising steps and the others falling steps, so both q edges are timed at small overdrive.
* y2gain and y2off map y1 to y2 and come from two operating points, taken with y1 shifted by 0 and by 14 dv.
* A level starts at a falling edge and has not settled by the next rising edge, so each threshold is
* taken from y2 itself, halfway between the two samples on either side of the flip.
.func win(n) = floor((n-nlead)/nstep)
.func pos(n) = n-nlead-nstep*win(n)
.func vt(n) = (win(n)-7)*dv
.func updown(n) = (floor(win(n)/2)*2 == win(n)) ? 1 : -1
.func lev(n) = (n < nlead) ? -7*dv-nstep*vstep/2 : vt(min(n,ncode-1)) + updown(min(n,ncode-1))*((pos(min(n,ncode-1))+0.5)*vstep-nstep*vstep/2)
.func ramp(t) = lev(floor(t/tper)-1) + (lev(floor(t/tper))-lev(floor(t/tper)-1))*min(1,(t-floor(t/tper)*tper)/tedge)
by1p y1ps 0 v='vcm_v + (ramp(time) + y1shift - y2off)/y2gain/2'
by1n y1ns 0 v='vcm_v - (ramp(time) + y1shift - y2off)/y2gain/2'
ry1p y1ps y1p 50
ry1n y1ns y1n 50

* flash input probes
vacp y2p y2pin dc 0 ac 1
vacn y2n y2nin dc 0
vmrp vrefpl vrefpf 0
vmrn vrefnl vrefnf 0

* 64 MHz clock with 100 ps edges, stopped low before power-down
vclkraw clkraw 0 pulse(0 {vdd} {tper/2-tedge/2} {tedge} {tedge} {tper/2-tedge} {tper})
bclk clksrc 0 v='v(clkraw)*(time < tclkstop ? 1 : 0)'
vclkm clksrc clkgate 0
rclk clkgate clk 50
vpd pd 0 pulse(0 {vdd} {tpd} {tedge} {tedge} 1 2)
vpdb pdb 0 pulse({vdd} 0 {tpd} {tedge} {tedge} 1 2)

xflash y2pin y2nin vrefpf vrefnf clk pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vddf vss flash

* 10 fF on each code bit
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

.control
set num_threads=1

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
let lead = -7*0.5/7.5 - 24*3e-3/2
let gain = (high - low)/0.9333333
let offset = low - gain*lead
echo "y1 to y2: gain $&gain, offset $&offset V"
alterparam y1shift = 0
alterparam y2gain = $&gain
alterparam y2off = $&offset
reset

save i(vacp) v(y2pin) v(y2nin) v(clk) v(vdd) i(vddf) i(vmrp) i(vmrn) i(vclkm) v(clkgate)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
+ v(xflash.t1) v(xflash.t15) v(xflash.t29)

* measure input capacitance per side in reset, isolation network included
ac lin 1 10meg 10meg
let cin = imag(i(vacp)/v(y2pin))/(2*pi*10e6)
let cin_ff = real(cin)*1e15
echo "cin_ff = $&cin_ff"

* Cap the step at 0.5 ns. With 1 ns the slow corner stopped on 'timestep too small' at y2p.
tran 20p 5.9u 0 0.5n
let vs = v(vdd)[0]
let half = vs/2
let tper = 15.625e-9
let nlead = 4
let nstep = 24
let vstep = 3e-3
let dv = (0.85-0.35)/7.5
let t15dc = v(xflash.t15)[0]
let t29dc = v(xflash.t29)[0]
let y2d = v(y2pin)-v(y2nin)
let e15 = abs(v(xflash.t15)-t15dc)
let e29 = abs(v(xflash.t29)-t29dc)
let pck = v(clkgate)*i(vclkm)

* find threshold and decision time of each comparator at its crossing step
let errmax = 0
let tdmax = 0
let ssq = 0
let restap = 0
let tapmax = 0
let qmax = 0
let kmax = 0
let kdmax = 0
let k15max = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let jj = $j
  let tstart = (nlead+jj*nstep)*tper
  let up = (floor(jj/2)*2 = jj)
  if up
    meas tran tq when v(q$j)=$&half rise=1 from=$&tstart
  else
    meas tran tq when v(q$j)=$&half fall=1 from=$&tstart
  end
  let i = floor((tq-tstart)/tper)
  let tedge = tstart+i*tper+tper/2
  let tdec = tq-tedge
  let vt = (jj-7)*dv
  let tbefore = tedge-50p
  let tprior = tedge-tper-50p
  meas tran ya find y2d at=$&tbefore
  meas tran yb find y2d at=$&tprior
  let est = (ya+yb)/2
  let err = est-vt
  if i = 0
    let err = 1
  end
  let e = err*1e3
  let td = tdec*1e9
  echo "comparator q$j: threshold error $&e mV, decision $&td ns"
  let ssq = ssq+err*err
  if abs(err) > errmax
    let errmax = abs(err)
  end
  if tdec > tdmax
    let tdmax = tdec
  end
  meas tran e15s find e15 at=$&tbefore
  meas tran e29s find e29 at=$&tbefore
  let restap = max(restap, max(e15s, e29s))
  let tr05 = tedge+0.5n
  let tf05 = tedge+tper/2+0.5n
  meas tran e15r find e15 at=$&tr05
  meas tran e29r find e29 at=$&tr05
  meas tran e15f find e15 at=$&tf05
  meas tran e29f find e29 at=$&tf05
  let tapmax = max(tapmax, max(max(e15r, e29r), max(e15f, e29f)))
  let tk = tedge+3n
  meas tran qk integ i(vacp) from=$&tedge to=$&tk
  let qmax = max(qmax, abs(qk))

  * kick, from the edge until the next level starts at the falling edge
  meas tran ypb find v(y2pin) at=$&tbefore
  let ey2p = abs(v(y2pin)-ypb)
  let ey2 = abs(y2d-ya)
  let tk = tedge+tper/2-0.2n
  meas tran ky2 max ey2p from=$&tedge to=$&tk
  meas tran ky2d max ey2 from=$&tedge to=$&tk
  meas tran k15 max e15 from=$&tedge to=$&tk
  let kmax = max(kmax, ky2)
  let kdmax = max(kdmax, ky2d)
  let k15max = max(k15max, k15)
end

* print figures
let tdec_ns = tdmax*1e9
let thresh_err_mv = errmax*1e3
let thresh_rms_mv = sqrt(ssq/15)*1e3
echo "tdec_ns = $&tdec_ns"
echo "thresh_err_mv = $&thresh_err_mv"
echo "thresh_rms_mv = $&thresh_rms_mv"

let tpwr0 = nlead*tper
let tpwr1 = (nlead+15*nstep)*tper
meas tran ivdd avg i(vddf) from=$&tpwr0 to=$&tpwr1
meas tran iref avg i(vmrp) from=$&tpwr0 to=$&tpwr1
meas tran pclk avg pck from=$&tpwr0 to=$&tpwr1
let p_uw = vs*(-ivdd+iref)*1e6
let iref_ua = iref*1e6
let pclk_uw = pclk*1e6
echo "p_uw = $&p_uw"
echo "iref_ua = $&iref_ua"
echo "pclk_uw = $&pclk_uw"

let kick_mv = kmax*1e3
let kickd_mv = kdmax*1e3
let kick_tap_mv = k15max*1e3
let qkick_fc = qmax*1e15
let tap_res_mv = restap*1e3
let tap_05_mv = tapmax*1e3
echo "kick_mv = $&kick_mv"
echo "kickd_mv = $&kickd_mv"
echo "qkick_fc = $&qkick_fc"
echo "kick_tap_mv = $&kick_tap_mv"
echo "tap_res_mv = $&tap_res_mv"
echo "tap_05_mv = $&tap_05_mv"

* measure leakage with pd high and clk stopped
meas tran lref find i(vmrp) at=5.89u
meas tran lrefn find i(vmrn) at=5.89u
meas tran lvdd find i(vddf) at=5.89u
let ipd_ref_na = (abs(lref)+abs(lrefn))*1e9
let ipd_vdd_na = abs(lvdd)*1e9
echo "ipd_ref_na = $&ipd_ref_na"
echo "ipd_vdd_na = $&ipd_vdd_na"
.endc
.end
