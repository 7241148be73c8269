loop parameters: the extracted core, its op-amp, DAC1 units and rails
.param vcmval=0.6 vd=0 lsb='1 / 15'

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}
vrefps vrefps 0 {vcmval + 0.25}
rrefp vrefps vrefp 10
vrefns vrefns 0 {vcmval - 0.25}
rrefn vrefns vrefn 10

* power-down released, and the first integrator's reset closed for the operating points: its switch is
* then the transimpedance that both the unit flips and the input step see
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 {vdd}
vrstb rstb 0 0

* differential input through 50 ohm a side, one LSB up at index 17 and down at index 18
vdiff dd mid dc {vd} ac 1
bstep mid 0 v = abs(v(index) - 17) < 0.5 ? {lsb} : (v(index) > 17.5 ? -{lsb} : 0)
einp inps vcm dd 0 0.5
einn inns vcm dd 0 -0.5
rsp inps vinp 50
rsn inns vinn 50

* unit bits, eight of sixteen high, and unit k - 1 flipped at index k of one DC sweep, so each operating
* point starts from the last one (every lone operating point needed gmin stepping, 1.3 s each)
* A flip moves as much current as the one-LSB input steps, so the reset switch's nonlinear transimpedance,
* which at the slow corner read a unit 23 % off against a 10 mV step, cancels between them.
vindex index 0 0
bd0 d0 0 v = abs(v(index) - 1) < 0.5 ? 0 : {vdd}
bd1 d1 0 v = abs(v(index) - 2) < 0.5 ? 0 : {vdd}
bd2 d2 0 v = abs(v(index) - 3) < 0.5 ? 0 : {vdd}
bd3 d3 0 v = abs(v(index) - 4) < 0.5 ? 0 : {vdd}
bd4 d4 0 v = abs(v(index) - 5) < 0.5 ? 0 : {vdd}
bd5 d5 0 v = abs(v(index) - 6) < 0.5 ? 0 : {vdd}
bd6 d6 0 v = abs(v(index) - 7) < 0.5 ? 0 : {vdd}
bd7 d7 0 v = abs(v(index) - 8) < 0.5 ? 0 : {vdd}
bd8 d8 0 v = abs(v(index) - 9) < 0.5 ? {vdd} : 0
bd9 d9 0 v = abs(v(index) - 10) < 0.5 ? {vdd} : 0
bd10 d10 0 v = abs(v(index) - 11) < 0.5 ? {vdd} : 0
bd11 d11 0 v = abs(v(index) - 12) < 0.5 ? {vdd} : 0
bd12 d12 0 v = abs(v(index) - 13) < 0.5 ? {vdd} : 0
bd13 d13 0 v = abs(v(index) - 14) < 0.5 ? {vdd} : 0
bd14 d14 0 v = abs(v(index) - 15) < 0.5 ? {vdd} : 0
bd15 d15 0 v = abs(v(index) - 16) < 0.5 ? {vdd} : 0

* bias
xbias ib1 ib2 pd pdb vdd 0 bias
xib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* extracted core, y2 tied to y1 so the resonator resistor closes a DC path across C1 (760 kohm)
xcore vinp vinn y1p y1n y1p y1n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vrefp vrefn ib1 pd pdb rst rstb vcm vdd 0 core

* next stage, R2 into int2's summing node held at the common mode
xr2p y1p vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0
xr2n y1n vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* base point, sixteen unit flips and the input steps
dc vindex 0 18 1
let y1d = v(y1p) - v(y1n)
let rail1 = v(xcore.xnet_vrp1) - v(xcore.xnet_vrn1)
wrdata flips.txt y1d rail1
let vs = v(vdd)[0]
set vsup = "$&vs"

* open-loop gain of op-amp 1 in place, reset open, y1 held near the middle through Rg
alter vrst dc = 0
alter vrstb dc = $vsup
ac dec 20 10k 1g
let a1 = (v(y1p) - v(y1n)) / (v(xcore.sump) - v(xcore.sumn))
wrdata amp1.txt a1

* incremental gain of op-amp 1 against its swing, y1 = -77 vd through Rg, to beyond the full-scale swing
dc vdiff -0.012 0.012 0.0002
let y1d = v(y1p) - v(y1n)
let x1d = v(xcore.sump) - v(xcore.sumn)
wrdata swing.txt y1d x1d
.endc
.end
