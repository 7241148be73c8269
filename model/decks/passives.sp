loop parameters: resistors and capacitors of the integrator networks
* every element as drawn in the core, int2 and the DAC units, 1 V across each resistor
* and 1 V at 1 MHz across each capacitor

vone one 0 dc 1 ac 1

* Rin, one bar of fifteen
xrin one nrin 0 rppd w=0.5e-6 l=291.6e-6 m=1 b=0
vrin nrin 0 0

* R2, two bars in parallel
xr2 one nr2 0 rppd w=1e-6 l=38.42e-6 m=2 b=0
vr2 nr2 0 0

* Rg, five bars in series
xrg1 one rg1 0 rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrg2 rg1 rg2 0 rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrg3 rg2 rg3 0 rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrg4 rg3 rg4 0 rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrg5 rg4 nrg 0 rppd w=0.5e-6 l=299.2e-6 m=1 b=0
vrg nrg 0 0

* C1 two units, C2 one unit, one ELD unit
xc1 one nc1 cap_cmim w=32.43e-6 l=32.43e-6 m=2
vc1 nc1 0 0
xc2 one nc2 cap_cmim w=32.34e-6 l=32.34e-6 m=1
vc2 nc2 0 0
xceld one nceld cap_cmim w=8.63e-6 l=8.63e-6 m=1
vceld nceld 0 0

.control
set num_threads=1
op
let rin = 1 / (15 * i(vrin))
let r2 = 1 / i(vr2)
let rg = 1 / i(vrg)
echo "param rin $&rin"
echo "param r2 $&r2"
echo "param rg $&rg"
ac lin 1 1meg 1meg
let w = 2 * 3.14159265358979 * 1e6
let c1 = mag(i(vc1)) / w
let c2 = mag(i(vc2)) / w
let celd = mag(i(vceld)) / w
echo "param c1 $&c1"
echo "param c2 $&c2"
echo "param celd $&celd"
.endc
.end
