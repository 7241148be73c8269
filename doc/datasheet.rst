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

vrefp and vrefn must come from a source of at most 10 ohm a pin, which every testbench uses. DAC1 takes its reference straight from the pins, behind its own rail switch inside the core (about 114 ohm across both sides at typical), and the ladder, DAC2 and the ELD DAC take theirs through a second path of rppd bars with its own decoupling, so their charge kicks reach DAC1 only through the source impedance.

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

The figures below come from the CI run of commit f53448e on 2026-12-21 (``signoff run signoff/hemdsm.toml`` and ``signoff run signoff/core.toml`` in a clean clone). The first integrator and DAC1 (the core) are simulated from their extracted layout in every modulator run and in the AC and noise benches. Op-amp 2 (its own cell, with a larger nulling resistor than op-amp 1), the flash, the DAC driver, the bias and the wake sequencer are schematics with estimated wire loads. The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The SNDR comes from a Hann-windowed spectrum of one 256-cycle record, which for an ideal loop already spreads over about 8 dB from record to record. The references are driven through 10 ohm a pin in every testbench.

==============================================  ==================  ==========================  ================================
Parameter                                       Limit               Result                      Conditions
==============================================  ==================  ==========================  ================================
SNDR, -3 dBFS tone at 750 kHz, 256 cycles        >= 60 dB            63.7 dB                     typical
Active power, vdd x (I(vdd) + I(vrefp))          <= 4 mW             2.73 mW                     typical
Wake-up, 16-cycle mean within 0.5 LSB            <= 1.5 us           0.47 to 0.49 us             every corner
Mean code error, -0.5 of full scale              +/-0.5 LSB          -0.08 to -0.02 LSB          every corner
Mean code error, 0                               +/-0.5 LSB          0.00 to 0.02 LSB            every corner
Mean code error, +0.5 of full scale              +/-0.5 LSB          -0.02 to 0.09 LSB           every corner, two mismatch draws
Op-amp 1 unity-gain frequency, in place          >= 150 MHz          170 to 290 MHz              every corner, -40/85 C
Op-amp 1 UGF, drawn op-amp and network           >= 150 MHz          164 to 267 MHz              every corner
Op-amp 2 unity-gain frequency, in place          >= 150 MHz          180 to 309 MHz              every corner, -40/85 C
DAC1 rail spread, mean of each pulse (rms)       <= 0.25 mV          0.08 to 0.16 mV             every corner, every run
Differential phase margin, int1 and int2         >= 45 deg           59.7 to 86.9 deg            every corner, -40/85 C
Common-mode phase margin, both clock phases      >= 45 deg           52.6 to 64.3 deg            every corner, -40/85 C
Input-referred noise, 1 kHz to 2 MHz (estimate)  <= 80 uV            68.4 uV                     slow, 85 C
Power-down current, vdd, vrefp and vrefn         <= 5 uA             3.60 uA                     fast, clk and tst running
Input current in power-down, +0.5 of full scale  <= 15 uA            12.1 uA                     fast
First-integrator HD3, -3 dBFS swing of y1        <= -74 dBc          -81.0 to -76.4 dBc          every corner, -40/85 C
Flash threshold error, behind op-amp 2           <= 16.7 mV          5.4 to 13.4 mV              every corner
==============================================  ==================  ==========================  ================================

Every transistor row of this table is met. The rows of the model, the calibration logic and its flow are not built yet and stand in ``signoff/pending``.

.. image:: plots/tone_spectrum.png
   :alt: spectrum of the -3 dBFS tone record at the typical corner

The spectrum is drawn by ``benches/plot_tone.py`` from the tone record of the CI run of commit d80aeb8.

Crossed corners
---------------

Each block's shortest testbench was run once outside CI, with ``benches/crossed.toml`` (``make crossed``), at corners that the supply and temperature ranges allow but that the three CI corners do not cover. The core is its extraction in every row that contains it, and every other block is a schematic.

=========================  ==========  ==========  ==========  ==========  ==========
Testbench                  ss, 1.08 V  ss, 1.32 V  ff, 1.08 V  ss, 1.08 V  ff, 1.32 V
                           85 C        -40 C       85 C        -40 C       85 C
                           wcs         wcs         bcs         bcs         wcs
=========================  ==========  ==========  ==========  ==========  ==========
Bias start-up ratio        1.000       1.000       1.000       1.000       1.000
Wrong DAC units (mux)      0           0           0           0           0
int2 / int1 release edges  16 / 17     16 / 17     16 / 17     16 / 17     16 / 17
Op-amp 1 UGF (MHz)         174.0       196.0       252.1       219.6       218.7
Op-amp 1 margin (deg)      65.3        65.8        60.6        64.0        62.5
Op-amp 2 UGF (MHz)         185.1       210.1       252.5       220.7       236.6
Op-amp 2 margin (deg)      86.4        82.1        81.1        83.5        81.0
CM margin (deg)            56.2        58.4        52.2        53.2        no figure
int1 HD3 (dBc)             -76.4       -80.3       -72.5       -75.2       -79.4
int1 saturation (mV)       62.2        84.7        47.1        71.8        60.7
Threshold error (mV)       5.5         5.4         13.3        4.5         9.8
Input noise (uV)           68.3        50.4        62.7        47.9        65.7
=========================  ==========  ==========  ==========  ==========  ==========

Two cases fail there and are listed in ``signoff/pending``. At ff, 1.08 V, 85 C the first integrator misses its HD3 and saturation rows by 1.5 dB and 3 mV. At ff, 1.32 V, 85 C with slow passives op-amp 1's common-mode loop in its testbench peaks near 2.5 MHz with its phase rising through 180 deg, which the measurement refuses. The op-amp 2, common-mode, int1, threshold and start-up rows were run again on 2026-12-21 with op-amp 2's own cell (its 2.7 kohm nulling resistor), which gives op-amp 2 a margin at every crossed corner; the other rows are from the runs before that change.

One transistor tone was run at ss, 1.08 V, 85 C with the tone on bin 2 (500 kHz), so that its third harmonic falls in band: SNDR 58.3 dB, HD3 -74.6 dBc and HD2 -78.3 dBc against the tone, and the in-band floor is set by the shaped noise near the band edge (bins 7 to 8 at -69 and -62 dB), not by distortion.

Layout
------

The core is drawn by ``layout/core.tcl`` (``make layout``) as one block of 232 x 524 um: the sixteen DAC1 units and the Rin bars in one common-centroid array of rppd bars with dummies at both ends, the Rg bars outside it, C1 in a p n n p row, op-amp 1 with its input pair in common centroid, and the DAC1 drivers, rail switches and reset switches below. It has no DRC error and matches its schematic in LVS (``signoff run signoff/core.toml``). Magic's extraction is simulated with the fingers of each device merged into one instance with m set to the finger count, which gives the same figures.

.. image:: plots/core_layout.png
   :alt: layout of the core

Loop coefficients
-----------------

The derivation of the loop coefficients and the measured loop delays are given in the Loop coefficients document.

