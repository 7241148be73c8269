loop parameters: one decision of each comparator at a given input
* The fifteen comparators sit on the ladder as in the flash, each with its own y2 pair at the common mode
* that op-amp 2 gives, so a successive-approximation search can move every threshold at once.
* The including script sets y2cm and x0 to x14, the differential input of each comparator.

.param vcmval=0.6 tper=15.625n tedge=100p

* supplies, and references through the 10 ohm source and the ladder's own path
vdd vdd 0 {vdd}
vrefps vrefps 0 {vcmval + 0.25}
rrefp vrefps vrefp 10
vrefns vrefns 0 {vcmval - 0.25}
rrefn vrefns vrefn 10
xrlp vrefp vrefpl 0 rppd w=10e-6 l=1e-6 m=2 b=0
xrln vrefn vrefnl 0 rppd w=10e-6 l=1e-6 m=2 b=0
xdclp vrefpl 0 cap_cmim w=50e-6 l=50e-6 m=1
xdcln vrefnl 0 cap_cmim w=50e-6 l=50e-6 m=1
vpd pd 0 0

* clock through 50 ohm, low for 5 ns, then one high phase
vclks clks 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2 - tedge} {tper})
rclk clks clk 50

* reference ladder
xladder vrefpl vrefnl pd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vdd 0 ladder

* comparator j with its own input through a fifteenth of the flash's isolation (3 kohm and 100 fF a side)
* In the flash fifteen signal gates kick one isolated y2 node, matched to the kick of each tap, so each probe
* gets the same charge on a fifteenth of the node. Behind the whole 200 ohm and 1.5 pF, or a stiff source, the
* end thresholds moved by 100 mV. This probe still puts the end thresholds about 25 mV inside the ladder's,
* where the thresholds bench on the whole flash behind op-amp 2 finds 5 to 13 mV.
.subckt probe refp refn clk q vdd vss x=0 cm=0.6
vsp sp vss {cm + x / 2}
vsn sn vss {cm - x / 2}
rsp sp spo 10
rsn sn sno 10
xrisp spo spf vss rsil w=1e-6 l=405e-6 m=1 b=0
xrisn sno snf vss rsil w=1e-6 l=405e-6 m=1 b=0
xcisp spf vss cap_cmim w=8.16e-6 l=8.16e-6 m=1
xcisn snf vss cap_cmim w=8.16e-6 l=8.16e-6 m=1
xcmp spf snf refp refn clk q vdd vss comparator
cq q vss 10f
.ends probe
x0 t1 t29 clk q0 vdd 0 probe x={x0} cm={y2cm}
x1 t3 t27 clk q1 vdd 0 probe x={x1} cm={y2cm}
x2 t5 t25 clk q2 vdd 0 probe x={x2} cm={y2cm}
x3 t7 t23 clk q3 vdd 0 probe x={x3} cm={y2cm}
x4 t9 t21 clk q4 vdd 0 probe x={x4} cm={y2cm}
x5 t11 t19 clk q5 vdd 0 probe x={x5} cm={y2cm}
x6 t13 t17 clk q6 vdd 0 probe x={x6} cm={y2cm}
x7 t15 t15 clk q7 vdd 0 probe x={x7} cm={y2cm}
x8 t17 t13 clk q8 vdd 0 probe x={x8} cm={y2cm}
x9 t19 t11 clk q9 vdd 0 probe x={x9} cm={y2cm}
x10 t21 t9 clk q10 vdd 0 probe x={x10} cm={y2cm}
x11 t23 t7 clk q11 vdd 0 probe x={x11} cm={y2cm}
x12 t25 t5 clk q12 vdd 0 probe x={x12} cm={y2cm}
x13 t27 t3 clk q13 vdd 0 probe x={x13} cm={y2cm}
x14 t29 t1 clk q14 vdd 0 probe x={x14} cm={y2cm}

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 11.5n
set comparators = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 )
meas tran vs find v(vdd) at=11.4n
echo "param vdd $&vs"
foreach j $comparators
  meas tran qv find v(q$j) at=11.4n
  echo "param q$j $&qv"
end
.endc
.end
