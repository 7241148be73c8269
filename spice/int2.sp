* Second integrator with DAC2 and the ELD DAC

* passive network, DAC2, ELD and switches around op-amp 2
.subckt int2_net y1p y1n sump sumn outp outn
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14
+ vrefp vrefn pd pdb rst2 rst2b vdd vss

* two bars a side so R2 C2 = T / 2, which restores k1 after C1 doubled
xr2p y1p sump vss rppd w=1e-6 l=38.42e-6 m=2 b=0
xr2n y1n sumn vss rppd w=1e-6 l=38.42e-6 m=2 b=0
xc2p sump outn cap_cmim w=32.34e-6 l=32.34e-6 m=1
xc2n sumn outp cap_cmim w=32.34e-6 l=32.34e-6 m=1

* reset across C2
xrst sump outn sumn outp rst2 rst2b vdd vss rstsw

* DAC2 and ELD units on their own rails
xrail vrefp vrefn vrp2 vrn2 pd pdb vdd vss railsw
xu0 e0 vrp2 vrn2 sumn sump vdd vss dac2unit
xu1 e1 vrp2 vrn2 sumn sump vdd vss dac2unit
xu2 e2 vrp2 vrn2 sumn sump vdd vss dac2unit
xu3 e3 vrp2 vrn2 sumn sump vdd vss dac2unit
xu4 e4 vrp2 vrn2 sumn sump vdd vss dac2unit
xu5 e5 vrp2 vrn2 sumn sump vdd vss dac2unit
xu6 e6 vrp2 vrn2 sumn sump vdd vss dac2unit
xu7 e7 vrp2 vrn2 sumn sump vdd vss dac2unit
xu8 e8 vrp2 vrn2 sumn sump vdd vss dac2unit
xu9 e9 vrp2 vrn2 sumn sump vdd vss dac2unit
xu10 e10 vrp2 vrn2 sumn sump vdd vss dac2unit
xu11 e11 vrp2 vrn2 sumn sump vdd vss dac2unit
xu12 e12 vrp2 vrn2 sumn sump vdd vss dac2unit
xu13 e13 vrp2 vrn2 sumn sump vdd vss dac2unit
xu14 e14 vrp2 vrn2 sumn sump vdd vss dac2unit

* wire loads
xwsp sump vss cparasitic C=40f
xwsn sumn vss cparasitic C=40f
xwop outp vss cparasitic C=30f
xwon outn vss cparasitic C=30f
.ends int2_net

* op-amp 2 in its network
.subckt int2 y1p y1n y2p y2n
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14
+ vrefp vrefn ib2 pd pdb rst2 rst2b vcm vdd vss
xamp sump sumn y2p y2n vcm ib2 pd pdb vdd vss opamp2
xnet y1p y1n sump sumn y2p y2n
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14
+ vrefp vrefn pd pdb rst2 rst2b vdd vss int2_net
.ends int2
