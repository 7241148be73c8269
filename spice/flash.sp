* 16-level flash quantizer
.subckt flash y2p y2n vrefp vrefn clk pd q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vdd vss

* y2 isolation, 200 ohm and 1.5 pF a side
* The fifteen signal gates must kick their y2 node as far and as long as each reference pair kicks its
* isolated tap. Op-amp 2 alone drove y2 from a higher impedance at the rising edge, so y2 kicked 40 mV
* further than the taps and the end thresholds moved by more than 60 mV. The match is narrow, because
* 1 pF with 300 ohm moved the end thresholds by more than 30 mV again. The capacitance costs op-amp 2's
* common-mode loop about 5 degrees of phase margin at the fast corner.
xrisp y2p y2pf vss rsil w=1e-6 l=27e-6 m=1 b=0
xrisn y2n y2nf vss rsil w=1e-6 l=27e-6 m=1 b=0
xcisp y2pf vss cap_cmim w=31.6e-6 l=31.6e-6 m=1
xcisn y2nf vss cap_cmim w=31.6e-6 l=31.6e-6 m=1

* reference ladder
xladder vrefp vrefn pd t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 vdd vss ladder

* comparators, threshold (j - 8) x 66.7 mV for comparator j
xcmp1 y2pf y2nf t1 t29 clk q0 vdd vss comparator
xcmp2 y2pf y2nf t3 t27 clk q1 vdd vss comparator
xcmp3 y2pf y2nf t5 t25 clk q2 vdd vss comparator
xcmp4 y2pf y2nf t7 t23 clk q3 vdd vss comparator
xcmp5 y2pf y2nf t9 t21 clk q4 vdd vss comparator
xcmp6 y2pf y2nf t11 t19 clk q5 vdd vss comparator
xcmp7 y2pf y2nf t13 t17 clk q6 vdd vss comparator
xcmp8 y2pf y2nf t15 t15 clk q7 vdd vss comparator
xcmp9 y2pf y2nf t17 t13 clk q8 vdd vss comparator
xcmp10 y2pf y2nf t19 t11 clk q9 vdd vss comparator
xcmp11 y2pf y2nf t21 t9 clk q10 vdd vss comparator
xcmp12 y2pf y2nf t23 t7 clk q11 vdd vss comparator
xcmp13 y2pf y2nf t25 t5 clk q12 vdd vss comparator
xcmp14 y2pf y2nf t27 t3 clk q13 vdd vss comparator
xcmp15 y2pf y2nf t29 t1 clk q14 vdd vss comparator

.ends flash
