loop parameters: input-referred noise of the extracted core
* .noise over 1 kHz to 2 MHz with static unit bits (eight high, eight low)

.param vcmval=0.6

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vcmval}

* references through the 10 ohm source impedance of the datasheet, kept out of the noise
vrefp vrefps 0 {vcmval + 0.25}
vrefn vrefns 0 {vcmval - 0.25}
rrefp vrefps vrefp 10 noisy=0
rrefn vrefns vrefn 10 noisy=0

* controls
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* differential input, source resistance kept out of the noise
vin vin 0 dc 0 ac 1
einp inps vcm vin 0 0.5
einn inns vcm vin 0 -0.5
rsp inps vinp 50 noisy=0
rsn inns vinn 50 noisy=0

* static unit bits
vhigh high 0 {vdd}
vlow low 0 0

* extracted core, y2 tied to y1 so the resonator resistor is the DC path across C1
xbias ib1 ib2 pd pdb vdd 0 bias
xib2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcore vinp vinn y1p y1n y1p y1n
+ high high high high high high high high low low low low low low low low
+ vrefp vrefn ib1 pd pdb rst rstb vcm vdd 0 core

* next stage, int2 summing nodes held at vcm
xr2p y1p vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0
xr2n y1n vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0

.control
set num_threads=1
noise v(y1p,y1n) vin dec 40 1k 2meg
setplot noise2
let vn = inoise_total * 1e6
echo "param vn_uv $&vn"
.endc
.end
