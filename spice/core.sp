* First integrator and DAC1

* passive network, DAC1 and switches around op-amp 1
.subckt core_net vinp vinn sump sumn outp outn y2p y2n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vrefp vrefn pd pdb rst1 rst1b vdd vss

* input resistors, 15 DAC1 units in parallel so Ru1 = 15 Rin exactly
xrinp vinp sump vss rppd w=0.5e-6 l=291.6e-6 m=15 b=0
xrinn vinn sumn vss rppd w=0.5e-6 l=291.6e-6 m=15 b=0

* integrating capacitors, two units a side so Rin C1 = 2 T and y1 swings half as far
xc1p sump outn cap_cmim w=32.43e-6 l=32.43e-6 m=2
xc1n sumn outp cap_cmim w=32.43e-6 l=32.43e-6 m=2

* resonator, g = Rin / Rg = 0.013, folded as five series bars a side. Magic's
* rppd generator draws no working bends, so each bar is its own device
xrgp1 y2p rgp1 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgp2 rgp1 rgp2 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgp3 rgp2 rgp3 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgp4 rgp3 rgp4 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgp5 rgp4 sumn vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgn1 y2n rgn1 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgn2 rgn1 rgn2 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgn3 rgn2 rgn3 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgn4 rgn3 rgn4 vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0
xrgn5 rgn4 sump vss rppd w=0.5e-6 l=299.2e-6 m=1 b=0

* reset across C1
xrst sump outn sumn outp rst1 rst1b vdd vss rstsw

* DAC1 rails and units, unit outp faces the inverting side
xrail vrefp vrefn vrp1 vrn1 pd pdb vdd vss railsw
xu0 d0 vrp1 vrn1 sumn sump vdd vss dac1unit
xu1 d1 vrp1 vrn1 sumn sump vdd vss dac1unit
xu2 d2 vrp1 vrn1 sumn sump vdd vss dac1unit
xu3 d3 vrp1 vrn1 sumn sump vdd vss dac1unit
xu4 d4 vrp1 vrn1 sumn sump vdd vss dac1unit
xu5 d5 vrp1 vrn1 sumn sump vdd vss dac1unit
xu6 d6 vrp1 vrn1 sumn sump vdd vss dac1unit
xu7 d7 vrp1 vrn1 sumn sump vdd vss dac1unit
xu8 d8 vrp1 vrn1 sumn sump vdd vss dac1unit
xu9 d9 vrp1 vrn1 sumn sump vdd vss dac1unit
xu10 d10 vrp1 vrn1 sumn sump vdd vss dac1unit
xu11 d11 vrp1 vrn1 sumn sump vdd vss dac1unit
xu12 d12 vrp1 vrn1 sumn sump vdd vss dac1unit
xu13 d13 vrp1 vrn1 sumn sump vdd vss dac1unit
xu14 d14 vrp1 vrn1 sumn sump vdd vss dac1unit
xu15 d15 vrp1 vrn1 sumn sump vdd vss dac1unit

* wire loads
xwsp sump vss cparasitic C=40f
xwsn sumn vss cparasitic C=40f
xwop outp vss cparasitic C=20f
xwon outn vss cparasitic C=20f
.ends core_net

* op-amp 1 in its network
.subckt core vinp vinn y1p y1n y2p y2n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vrefp vrefn ib1 pd pdb rst1 rst1b vcm vdd vss
xamp sump sumn y1p y1n vcm ib1 pd pdb vdd vss opamp
xnet vinp vinn sump sumn y1p y1n y2p y2n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vrefp vrefn pd pdb rst1 rst1b vdd vss core_net
.ends core
