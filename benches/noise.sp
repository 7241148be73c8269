hemdsm input-referred noise of the first integrator and DAC1
* .noise estimate over 1 kHz to 2 MHz with static unit bits (eight high, eight low)
.include spice/core.sp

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

* op-amp 1 and its network
xbias ib1 ib2 pd pdb vdd 0 bias
xamp sump sumn y1p y1n vcm ib1 pd pdb vdd 0 opamp
xnet vinp vinn sump sumn y1p y1n vcm vcm
+ high high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 core_net

* op-amp 2 idle, loads the bias as in the modulator
xamp2 vcm vcm idle_p idle_n vcm ib2 pd pdb vdd 0 opamp2

* next stage, int2 summing nodes held at vcm
xr2p y1p vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0
xr2n y1n vcm 0 rppd w=1e-6 l=38.42e-6 m=2 b=0

* bench-only DC path across C1, noiseless, corner near 100 Hz
rdcp sump y1n 1g noisy=0
rdcn sumn y1p 1g noisy=0

.control
set num_threads=1
noise v(y1p,y1n) vin dec 40 1k 2meg
setplot noise2
let vn = inoise_total * 1e6
echo "vn_uv = $&vn"
.endc
.end
