* Modulator testbench fixture
* The including deck sets vd (DC differential input), amp (tone peak,
* differential), fin, tpd (power-down release) and tsleep (power-down again).
.include spice/hemdsm.sp

.param period=15.625n vcmval=0.6

* supplies and references
vdd vdd 0 {vdd}
vcms vcms 0 {vcmval}
rcm vcms vcm 100
vrefp vrefps 0 {vcmval + 0.25}
rrefp vrefps vrefp 10
vrefn vrefns 0 {vcmval - 0.25}
rrefn vrefns vrefn 10

* input through 50 ohm per side
vinp inps 0 dc {vcmval + vd / 2} sin({vcmval + vd / 2} {amp / 2} {fin} 0)
rinp inps vinp 50
vinn inns 0 dc {vcmval - vd / 2} sin({vcmval - vd / 2} {-amp / 2} {fin} 0)
rinn inns vinn 50

* clock, rising at every multiple of the period
vclk clks 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 100p} {period})
rclk clks clk 50

* power-down, high until tpd and again from tsleep
vpd pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0 {tsleep} 0 {tsleep + 200p} {vdd})
rpd pds pd 1k

* test bit toggles every cycle into the test unit, 1.5 ns after the rising edge, as a flop of the
* calibration logic clocked on that edge would drive it: clear of the tst latch, which closes
* about 0.5 ns after the edge, and well before it opens at the falling edge. Inside the busy
* stretch after the edge, so it adds no timepoints of its own.
vtst tsts 0 pulse(0 {vdd} 1.5n 100p 100p {period - 100p} {2 * period})
rtst tsts tst 1k
rsel15 vdd sel15 1k
rsel0 sel0 0 1k
rsel1 sel1 0 1k
rsel2 sel2 0 1k
rsel3 sel3 0 1k
rsel4 sel4 0 1k
rsel5 sel5 0 1k
rsel6 sel6 0 1k
rsel7 sel7 0 1k
rsel8 sel8 0 1k
rsel9 sel9 0 1k
rsel10 sel10 0 1k
rsel11 sel11 0 1k
rsel12 sel12 0 1k
rsel13 sel13 0 1k
rsel14 sel14 0 1k

* modulator
xdut vdd 0 vcm vrefp vrefn vinp vinn clk pd tst
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 hemdsm

* calibration logic inputs on q
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f

* rshunt (1 Tohm on every node), a 0.5 ns step limit, a reltol of 3e-4 and an abstol of 0.1 pA keep
* Newton from the breakdowns ('timestep too small') that a reltol of 1e-3 met at every corner, at
* power-up and in steady conversion alike. trtol 10 takes about 0.9 of the default's iterations,
* and leaves the DC means as they were; the tone decks set it back.
.options method=gear reltol=3e-4 trtol=10 abstol=1e-13 rshunt=1e12 klu
