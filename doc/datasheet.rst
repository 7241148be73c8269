hemdsm-wake datasheet
=====================

hemdsm-wake converts one I or Q channel of an LTE receiver baseband. It is a second-order continuous-time delta-sigma modulator on IHP SG13G2 (sg13_lv devices) with a 16-level flash quantizer, clocked at 64 MHz for a 2 MHz band (OSR 16). The first feedback DAC has a sixteenth unit, the test unit, and a multiplexer that can swap the test bit into any unit while the loop runs, so that every unit can be measured against the test unit in the background. A power-down pin stops every analog current and restarts the loop in a fixed order.

Operation
---------

The comparators sample y2 on the rising clock edge. The latches in the DAC driver pass the decisions on the falling edge, so every DAC updates half a period after the sample. The code q is stable at the rising edge, and its mean is 7.5 + 15 vd / 1.0 V for a differential input vd. One LSB is 66.7 mV at the input. The test unit moves the DAC by half an LSB.

sel must be one-hot and static while the loop runs. With sel15 high the test unit carries tst and every code unit carries its own code bit. With sel_i high (i < 15) unit i carries tst and the test unit carries q_i, so the DAC sum is always the code plus the test bit.

Power-down and wake-up
----------------------

While pd is high the bias mirrors are pulled to their rails, the ladder and the DAC reference rails are opened, both integrating capacitors are shorted, and one clock gate at the clk input holds every internal clock low, so nothing toggles even with clk running. The clock must keep running during wake-up. After pd falls the bias and the op-amps start, int2 is released on the 16th gated clock edge and int1 on the 17th, and the loop settles within about 20 cycles.

Ports
-----

============  =========  ================================================================
Port          Direction  Description
============  =========  ================================================================
vdd, vss      supply     1.08 to 1.32 V, one supply for the analog blocks and the in-loop logic
vcm           input      common mode, 0.6 V
vrefp, vrefn  input      references at vcm +/- 0.25 V, decoupled on chip
vinp, vinn    input      differential input, 1.0 V peak-to-peak full scale around vcm
clk           input      64 MHz, 50 % duty cycle
pd            input      power-down, active high
tst           input      test bit, sampled on the falling clock edge
sel[15:0]     input      one-hot unit under test, sel15 selects the test unit itself
q[14:0]       output     thermometer code, changes after the falling edge
============  =========  ================================================================

Performance
-----------

PERFORMANCE_TABLE
