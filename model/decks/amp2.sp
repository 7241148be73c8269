loop parameters: op-amp 2 in place
.include spice/int2.sp

.param vcmval=0.6 y1off=-0.0348

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}
vrefps vrefps 0 {vcmval + 0.25}
rrefp vrefps vrefp 10
vrefns vrefns 0 {vcmval - 0.25}
rrefn vrefns vrefn 10

* power-down released, and the second integrator's reset closed for the unit sweep: its switch is then
* the transimpedance that both a unit flip and a y1 step see
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0
vindex index 0 0

* y1 held by 50 ohm sources, as op-amp 1's output would, apart by the current of one DAC2 unit
* through R2, because fifteen units can only balance to within one (refined after the unit sweep)
vy1p y1ps y1pt dc {vcmval + y1off / 2} ac 0.5
vy1n y1ns y1nt dc {vcmval - y1off / 2} ac 0.5 180
by1p y1pt 0 v = v(index) > 1.5 ? -0.035 : 0
by1n y1nt 0 v = v(index) > 1.5 ? 0.035 : 0
ry1p y1ps y1p 50
ry1n y1ns y1n 50

* bias, with op-amp 1's mirror diode on ib1
xbias ib1 ib2 pd pdb vdd 0 bias
xib1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* op-amp 2 in its network, seven of fifteen DAC2 units high, the eighth raised at index 1
vhigh high 0 {vdd}
vlow low 0 0
be7 e7 0 v = abs(v(index) - 1) < 0.5 ? {vdd} : 0
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high e7 low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 int2_net

* its loads: the flash input isolation, and Rg into op-amp 1's summing node
xrisp y2p y2pf 0 rsil w=1e-6 l=27e-6 m=1 b=0
xrisn y2n y2nf 0 rsil w=1e-6 l=27e-6 m=1 b=0
xcisp y2pf 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
xcisn y2nf 0 cap_cmim w=31.6e-6 l=31.6e-6 m=1
xrgp y2p vcm 0 rppd w=0.5e-6 l=1496e-6 m=1 b=0
xrgn y2n vcm 0 rppd w=0.5e-6 l=1496e-6 m=1 b=0

* bench-only DC path across C2, 100 kohm, pole near 1 MHz
xd2p s2p y2n 0 rppd w=0.5e-6 l=200e-6 m=1 b=0
xd2n s2n y2p 0 rppd w=0.5e-6 l=200e-6 m=1 b=0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* base point, one DAC2 unit flipped and a 70 mV step of y1 that moves y2 as far the same way
dc vindex 0 2 1
let y2u = v(y2p) - v(y2n)
wrdata unit2.txt y2u
let vs = v(vdd)[0]
set vsup = "$&vs"

* move y1 so that it cancels the odd unit's current whatever the unit's size, from the step just taken
let shift = y2u[0] * 0.07 / (y2u[2] - y2u[0])
let y1p_new = v(y1ps)[0] + shift / 2
let y1n_new = v(y1ns)[0] - shift / 2
alter vy1p dc = $&y1p_new
alter vy1n dc = $&y1n_new

* open-loop gain in place, reset open
alter vrst dc = 0
alter vrstb dc = $vsup
op
let y2cm = (v(y2p) + v(y2n)) / 2
let y2d = v(y2p) - v(y2n)
echo "param y2cm $&y2cm"
echo "param y2d $&y2d"
let rail2 = v(xnet2.vrp2) - v(xnet2.vrn2)
echo "param vref2 $&rail2"
ac dec 20 10k 3g
let a2 = (v(y2p) - v(y2n)) / (v(s2p) - v(s2n))
wrdata amp2.txt a2
.endc
.end
