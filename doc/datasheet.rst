hemdsm-wake datasheet
=====================

hemdsm-wake converts one I or Q channel of an LTE receiver baseband. It is a second-order continuous-time delta-sigma modulator on IHP SG13G2 (sg13_lv devices) with a 16-level flash quantizer, clocked at 64 MHz for a 2 MHz band (OSR 16). The first feedback DAC has a sixteenth unit, the test unit, and a multiplexer that can swap the test bit into any unit while the loop runs, so that every unit can be measured against the test unit in the background. A power-down pin stops every analog current and restarts the loop in a fixed order.

Operation
---------

The comparators sample y2 on the rising clock edge. The latches in the DAC driver pass the decisions on the falling edge, so every DAC updates half a period after the sample. The code q is stable at the rising edge, and its mean is 7.5 + 15 vd / 1.0 V for a differential input vd. One LSB is 66.7 mV at the input. The test unit moves the DAC by half an LSB.

tst is held by a latch that closes up to 1 ns after the rising clock edge at the slow corner, so tst must not change within 1.5 ns after a rising edge, nor within 0.5 ns before a falling edge. sel must be one-hot and static while the loop runs. With sel15 high the test unit carries tst and every code unit carries its own code bit. With sel_i high (i < 15) unit i carries tst and the test unit carries q_i, so the DAC sum is always the code plus the test bit.

Power-down and wake-up
----------------------

While pd is high the bias mirrors are pulled to their rails, the ladder and the DAC reference rails are opened, both integrating capacitors are shorted, one clock gate at the clk input holds every internal clock low, and the test bit is held at zero ahead of its latch, so nothing toggles even with clk and tst running. The clock must keep running during wake-up. After pd falls the bias and the op-amps start, int2 is released on the 16th gated clock edge and int1 on the 17th, and the loop settles within about 20 cycles.

The input resistors stay connected in power-down, so the source that drives vinp and vinn still supplies a current: 9.9 uA at +0.5 of full scale at the fast corner, and at most 15 uA (the two input resistors alone at their lowest value).

References
----------

vrefp and vrefn must come from a source of at most 10 ohm a pin, which every testbench uses. DAC1 takes its reference straight from the pins, behind its own rail switch inside the core, and the ladder, DAC2 and the ELD DAC take theirs through a second path of rppd bars with its own decoupling, so their charge kicks reach DAC1 only through the source impedance.

Ports
-----

============  =========  ================================================================
Port          Direction  Description
============  =========  ================================================================
vdd, vss      supply     1.08 to 1.32 V, one supply for the analog blocks and the in-loop logic
vcm           input      common mode, 0.6 V
vrefp, vrefn  input      references at vcm +/- 0.25 V from a source of at most 10 ohm a pin, decoupled on chip
vinp, vinn    input      differential input, 1.0 V peak-to-peak full scale around vcm
clk           input      64 MHz, 50 % duty cycle
pd            input      power-down, active high
tst           input      test bit, passed to the DAC on the falling clock edge, held at zero while pd is high
sel[15:0]     input      one-hot unit under test, sel15 selects the test unit itself
q[14:0]       output     thermometer code, changes after the falling edge
============  =========  ================================================================

Performance
-----------

All figures are from the schematic with estimated wire loads and the kit's junction areas, from the CI run of commit 7365864 on 2026-12-21 (``signoff run signoff/hemdsm.toml`` in a clean clone, SIGNOFF OPEN). The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The SNDR comes from a Hann-windowed spectrum of one 256-cycle record, which for an ideal loop already spreads over about 8 dB from record to record.

==============================================  ==================  ==========================  =======================
Parameter                                       Limit               Result                      Conditions
==============================================  ==================  ==========================  =======================
SNDR, -3 dBFS tone at 750 kHz, 256 cycles        >= 60 dB            68.3 dB                     typical
Active power, vdd x (I(vdd) + I(vrefp))          <= 4 mW             1.69 mW                     typical
Wake-up, 16-cycle mean within 0.5 LSB            <= 1.5 us           0.49 to 0.50 us             every corner
Mean code error, -0.5, 0, +0.5 of full scale     +/-0.5 LSB          -0.11 to 0.11 LSB           every corner, no zero code at slow
Op-amp 1 unity-gain frequency, in place          >= 150 MHz          167 to 301 MHz              every corner, -40/85 C
Differential phase margin, int1 and int2         >= 45 deg           63.8 to 77.2 deg            every corner, -40/85 C
Common-mode phase margin                         >= 45 deg           48.7 to 55.3 deg            every corner, -40/85 C
Input-referred noise, 1 kHz to 2 MHz (estimate)  <= 80 uV            69.0 uV                     slow, 85 C
Power-down current, vdd, vrefp and vrefn         <= 5 uA             2.29 uA                     fast, clk and tst running
==============================================  ==================  ==========================  =======================

The zero code at the slow corner has no figure yet, because ngspice stops there with "timestep too small". The open items are listed in ``signoff/pending``.

.. image:: plots/tone_spectrum.png
   :alt: spectrum of the -3 dBFS tone record at the typical corner

The spectrum is the tone record of the CI run of commit 7365864, drawn by ``benches/plot_tone.py`` from its run folder.

Loop coefficients
-----------------

The derivation of the loop coefficients and the measured loop delays are given in the Loop coefficients document.

