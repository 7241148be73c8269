* hemdsm modulator top
.include core.sp
.include int2.sp
.include flash.sp

.subckt hemdsm vdd vss vcm vrefp vrefn vinp vinn clk pd tst
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14

* clock gate, latches and multiplexer
xdrv clk pd tst
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ clkg pdb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ vdd vss dacdrv

* loop filter
xcore vinp vinn y1p y1n y2p y2n
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vrefp vrefn ib1 pd pdb rst1 rst1b vcm vdd vss core
xint2 y1p y1n y2p y2n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ vrefpl vrefnl ib2 pd pdb rst2 rst2b vcm vdd vss int2

* quantizer
xflash y2p y2n vrefpl vrefnl clkg pd
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14
+ vdd vss flash

* bias and wake-up sequence
xbias ib1 ib2 pd pdb vdd vss bias
xwake clkg pd rst1 rst1b rst2 rst2b vdd vss wakeseq

* DAC1 reference, straight from the pins with its own decoupling
xdcp vrefp vss cap_cmim w=50e-6 l=50e-6 m=2
xdcn vrefn vss cap_cmim w=50e-6 l=50e-6 m=2

* ladder, DAC2 and ELD reference on a separate path
* The rppd bars keep the ELD kicks on this path's own capacitors. Their charge still comes in through the
* source impedance, so the ripple that DAC1 integrates over a period is about the same as with one shared
* node. The bars drop about 2 mV of the 0.16 mA that the ladder and DAC2 draw.
xrlp vrefp vrefpl vss rppd w=10e-6 l=1e-6 m=2 b=0
xrln vrefn vrefnl vss rppd w=10e-6 l=1e-6 m=2 b=0
xdclp vrefpl vss cap_cmim w=50e-6 l=50e-6 m=1
xdcln vrefnl vss cap_cmim w=50e-6 l=50e-6 m=1

* vcm is decoupled as well, because the first-stage swing at start-up kicks it through the CMFB gates
xdcm vcm vss cap_cmim w=25e-6 l=25e-6 m=1
.ends hemdsm
