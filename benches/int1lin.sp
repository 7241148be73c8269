hemdsm first integrator linearity at the loop's swing
* In the loop int2 must balance DAC2 on average, so y1 = R2 I_DAC2 follows the
* input. At full scale all fifteen DAC2 units push 0.25 V / Ru2 each, so
* y1 = 15 (R2 / Ru2) 0.25 V = (k2 / 2) 0.25 V, since k2 = 15 T / (Ru2 C2) = 2.1
* and R2 C2 = T / 2. That is 0.2625 V a side (0.525 V differential peak) at
* full scale and 0.372 V differential at -3 dBFS. R2 and Ru2 are both rppd, so
* the swing holds at every corner. One DAC1 LSB adds about 17 mV of ripple.
.include spice/core.sp
.include spice/int2.sp

.param vcmval=0.6 ain=0.02 fin=500k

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

* differential input through 50 ohm, a cosine so that y1 starts near zero
vdiff dd 0 dc 0 ac 1 sin(0 {ain} {fin} 0 0 90)
einp inps vcm dd 0 0.5
einn inns vcm dd 0 -0.5
rsp inps vinp 50
rsn inns vinn 50

* static unit bits, eight of sixteen high and seven of fifteen high
vhigh high 0 {vdd}
vlow low 0 0

* bias
xbias ib1 ib2 pd pdb vdd 0 bias

* op-amp 1 in the first integrator
xamp1 sump sumn y1p y1n vcm ib1 pd pdb vdd 0 opamp
xnet1 vinp vinn sump sumn y1p y1n y2p y2n
+ high high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 core_net

* op-amp 2 holds the far end of R2 at its summing node
xamp2 s2p s2n y2p y2n vcm ib2 pd pdb vdd 0 opamp2
xnet2 y1p y1n s2p s2n y2p y2n
+ high high high high high high high low low low low low low low low
+ vrefp vrefn pd pdb rst rstb vdd 0 int2_net

* bench-only DC path across C1, 200 kohm, pole at 250 kHz. Settles in
* about 3 us, and keeps the feedback factor at fin near the loop's
xd1p sump y1n 0 rppd w=0.5e-6 l=400e-6 m=1 b=0
xd1n sumn y1p 0 rppd w=0.5e-6 l=400e-6 m=1 b=0

* bench-only damping across C2, so y2 follows y1 at a fifth and stays small
xd2p s2p y2n 0 rppd w=1e-6 l=3.5e-6 m=1 b=0
xd2n s2n y2p 0 rppd w=1e-6 l=3.5e-6 m=1 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* scale the input so that y1 swings 0.372 V differential at fin
ac lin 1 500k 500k
let gain = mag((v(y1p) - v(y1n)) / v(dd))
let target = 0.3717
let ainv = target / gain
echo "input amplitude for -3 dBFS: $&ainv V"
alterparam ain = $&ainv
reset

* -3 dBFS tone, five cycles, the last two written
save y1p y1n
tran 2n 10u 6u 2n
let y1d = v(y1p) - v(y1n)
linearize y1d
wrdata int1_tone.txt y1d

* quasi-static sweep through both peaks of both swings. At a peak C1 carries no
* current, so the DC point matches the tone. The power-down switches are off and
* are left out
save y1p y1n
+ @n.xamp1.xm1.nsg13_lv_nmos[vds] @n.xamp1.xm1.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm2.nsg13_lv_nmos[vds] @n.xamp1.xm2.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm3.nsg13_lv_nmos[vds] @n.xamp1.xm3.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm4.nsg13_lv_pmos[vds] @n.xamp1.xm4.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm5.nsg13_lv_pmos[vds] @n.xamp1.xm5.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm6.nsg13_lv_pmos[vds] @n.xamp1.xm6.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm7.nsg13_lv_pmos[vds] @n.xamp1.xm7.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm8.nsg13_lv_nmos[vds] @n.xamp1.xm8.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm9.nsg13_lv_nmos[vds] @n.xamp1.xm9.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm10.nsg13_lv_nmos[vds] @n.xamp1.xm10.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm11.nsg13_lv_nmos[vds] @n.xamp1.xm11.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm12.nsg13_lv_nmos[vds] @n.xamp1.xm12.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm13.nsg13_lv_nmos[vds] @n.xamp1.xm13.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm14.nsg13_lv_pmos[vds] @n.xamp1.xm14.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm15.nsg13_lv_nmos[vds] @n.xamp1.xm15.nsg13_lv_nmos[vdss]
+ @n.xamp1.xm20.nsg13_lv_pmos[vds] @n.xamp1.xm20.nsg13_lv_pmos[vdss]
+ @n.xamp1.xm21.nsg13_lv_pmos[vds] @n.xamp1.xm21.nsg13_lv_pmos[vdss]
dc vdiff -0.04 0.04 0.0005
let y1d = v(y1p) - v(y1n)
wrdata int1_sweep.txt y1d all
.endc
.end
