hemdsm bias start-up from a slow supply ramp
* Two copies of the bias cell with both op-amps as load. Copy a sits on a
* steady supply and its operating point is pulled to the running state by
* .nodeset, which does not rely on the start-up circuit. Copy b sees the supply
* ramp from 0 to vdd in 10 us and must start by itself.

.param vcmval=0.6 tramp=10u

* steady copy
vdda vdda 0 {vdd}
vcma vcma 0 {vcmval}
vpda pda 0 0
xbiasa iba1 iba2 pda vdda vdda 0 bias
vsa1 iba1 ia1 0
vsa2 iba2 ia2 0
xampa1 vcma vcma oa1p oa1n vcma ia1 pda vdda vdda 0 opamp
xampa2 vcma vcma oa2p oa2n vcma ia2 pda vdda vdda 0 opamp2
rla1p oa1p vcma 10k
rla1n oa1n vcma 10k
rla2p oa2p vcma 10k
rla2n oa2n vcma 10k
.nodeset v(xbiasa.ng)=0.35 v(xbiasa.pg)=0.65

* ramped copy, vcm follows the supply up to its value
vddb vddb 0 pwl(0 0 {tramp} {vdd})
vcmb vcmb 0 pwl(0 0 {tramp} {vcmval})
vpdr pdr 0 0
xbiasb ibb1 ibb2 pdr vddb vddb 0 bias
vsb1 ibb1 ib1 0
vsb2 ibb2 ib2 0
xampb1 vcmb vcmb ob1p ob1n vcmb ib1 pdr vddb vddb 0 opamp
xampb2 vcmb vcmb ob2p ob2n vcmb ib2 pdr vddb vddb 0 opamp2
rlb1p ob1p vcmb 10k
rlb1n ob1n vcmb 10k
rlb2p ob2p vcmb 10k
rlb2n ob2n vcmb 10k

.control
set num_threads=1
save vsa1#branch vsa2#branch vsb1#branch vsb2#branch vddb
tran 10n 12u

* currents 2 us after the ramp, at the last point
let last = length(time) - 1
let ia1 = i(vsa1)[last]
let ia2 = i(vsa2)[last]
let ratio1 = i(vsb1)[last] / ia1
let ratio2 = i(vsb2)[last] / ia2
echo "ratio = $&ratio1"
echo "ratio = $&ratio2"
.endc
.end
