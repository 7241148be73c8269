loop parameters: delay of the DAC drivers after the clock
* code and test bits change in the first cycle, so the second falling edge moves every DAC1 and DAC2 bit

.param T=15.625n

* supplies, and references through the 10 ohm source of the datasheet
vdd vdd 0 {vdd}
vcm vcm 0 0.6
vrps vrps 0 0.85
rrp vrps vrp 10
vrns vrns 0 0.35
rrn vrns vrn 10

* clock through 50 ohm, rising at 5 ns plus every period
vclk clks 0 pulse(0 {vdd} 4.975n 50p 50p {T / 2 - 50p} {T})
rclk clks clk 50

* power-down released in the high phase of the first cycle
vpd pds 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpd pds pd 1k

* every code bit and the test bit rise 1 ns after the second rising edge, through 1 kohm
vbit bits 0 pwl(0 0 {5n + T + 1n} 0 {5n + T + 1.05n} {vdd})
rbit bits c 1k
rsel15 vdd sel15 1k
rsel0 sel0 0 1k

xdrv clk pd c sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel0 sel15
+ c c c c c c c c c c c c c c c clkg pdb
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 vdd 0 dacdrv

* comparator clocks, switch and mirror gates, DAC2 and ELD unit inputs
cclkg clkg 0 225f
cpdb pdb 0 150f
ce0 e0 0 16f
ce1 e1 0 16f
ce2 e2 0 16f
ce3 e3 0 16f
ce4 e4 0 16f
ce5 e5 0 16f
ce6 e6 0 16f
ce7 e7 0 16f
ce8 e8 0 16f
ce9 e9 0 16f
ce10 e10 0 16f
ce11 e11 0 16f
ce12 e12 0 16f
ce13 e13 0 16f
ce14 e14 0 16f

* DAC1 unit inputs, the 3.4 um of driver gates in each unit (6 fF), which matched the delay into the
* extracted core within 10 ps
cd0 d0 0 6f
cd1 d1 0 6f
cd2 d2 0 6f
cd3 d3 0 6f
cd4 d4 0 6f
cd5 d5 0 6f
cd6 d6 0 6f
cd7 d7 0 6f
cd8 d8 0 6f
cd9 d9 0 6f
cd10 d10 0 6f
cd11 d11 0 6f
cd12 d12 0 6f
cd13 d13 0 6f
cd14 d14 0 6f
cd15 d15 0 6f

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 31n 0 0.5n
meas tran vs find v(vdd) at=30n
let half = vs / 2
meas tran sample trig v(clk) val=$&half rise=2 targ v(clkg) val=$&half rise=1
meas tran dac1 trig v(clk) val=$&half fall=2 targ v(d14) val=$&half rise=1
meas tran test trig v(clk) val=$&half fall=2 targ v(d15) val=$&half rise=1
echo "param sample $&sample"
echo "param dac1 $&dac1"
echo "param test $&test"
.endc
.end
