hemdsm-wake
===========

hemdsm-wake is a duty-cycled analog-to-digital converter for one I or Q channel of an LTE receiver baseband on IHP SG13G2. It is a second-order continuous-time delta-sigma modulator (``hemdsm``) with a 16-level flash quantizer, clocked at 64 MHz for a 2 MHz band (OSR 16), and a block of calibration logic (``hemdsm_cal``) that corrects the mismatch of the first feedback DAC in the background. That DAC has sixteen rppd units. Fifteen follow the thermometer code and one is a test unit. A multiplexer swaps a 1-bit test signal into any unit while the loop runs, and the logic correlates the output with that signal to measure every unit against the test unit and correct each code. A power-down pin stops every analog current between DRX bursts, and the modulator converts again within 1.5 us of its release.

::

   vinp/vinn --Rin--+--[int1: opamp, C1]--R2--+--[int2: opamp, C2]--y2--[flash: 15 StrongARM, rsil ladder]--+
                    |                         |        ^ ELD cap DAC                                          |
                    +<--DAC1 16 rppd units    +<--DAC2 15 rppd units                                          |
                    +<--Rg from y2                                                                            |
                         ^                             ^                                                      |
                         +--mux (sel, tst)<--latches<--+------------------ q[14:0] <--------------------------+
                                     ^                                        |
                                     +------ hemdsm_cal: test bit, unit rotation, correlator, factors, y

The modulator is built from sg13_lv transistors, rppd and rsil resistors and cap_cmim capacitors, and runs from 1.08 to 1.32 V over -40 to 85 C. The calibration logic is SystemVerilog, synthesised on sg13g2_stdcell.

Specification
-------------

Every figure below is from the CI run of commit 52e72f9 on 2026-12-22 (``signoff run signoff/hemdsm.toml`` and ``signoff run signoff/core.toml`` in a clean clone on 8 cores). The source column says what was simulated. "Extracted core" means the whole modulator with the first integrator and DAC1 from their extracted layout. "Extracted network" means op-amp 1's network (Rin, C1, Rg, DAC1) from that extraction around op-amps from their schematics. "Schematic" means schematics with estimated wire loads. "Model" means the Python loop model with the parameters that block testbenches give at the same corner and mismatch sample (see Loop model).

====================================================  ============  ===================  =======================  =================  ===========
Parameter                                             Limit         Result               Corners                  Source             Run
====================================================  ============  ===================  =======================  =================  ===========
SNDR, -3 dBFS tone at 750 kHz, 256 cycles             >= 60 dB      66.4 dB              typical                  extracted core     CI, 52e72f9
SNDR after calibration, -3 dBFS tone                  >= 64 dB      65.0 to 70.2 dB      all, slow at -40/85 C    model              CI, 52e72f9
SNDR after calibration, stretch (missed)              >= 67 dB      65.0 to 70.2 dB      all, slow at -40/85 C    model              CI, 52e72f9
Unit error estimate, 1 % sigma injected (rms)         <= 0.1 %      0.015 to 0.057 %     all, slow at -40/85 C    model              CI, 52e72f9
Active power, vdd x (I(vdd) + I(vrefp)), 1.2 V, 27 C  <= 4 mW       2.76 mW              typical                  extracted core     CI, 52e72f9
Wake-up, 16-cycle mean within 0.5 LSB                 <= 1.5 us     0.47 to 0.49 us      every corner             extracted core     CI, 52e72f9
Wake-up, stretch                                      <= 0.75 us    0.47 to 0.49 us      every corner             extracted core     CI, 52e72f9
Mean code error, -0.5 of full scale                   +/-0.5 LSB    -0.08 to -0.02 LSB   every corner             extracted core     CI, 52e72f9
Mean code error, 0                                    +/-0.5 LSB    0.00 LSB             every corner             extracted core     CI, 52e72f9
Mean code error, +0.5 of full scale                   +/-0.5 LSB    -0.02 to 0.09 LSB    every corner             extracted core     CI, 52e72f9
Mean code error, +0.5 of full scale, mismatch         +/-0.5 LSB    0.02, 0.02 LSB       typical, two samples     extracted core     CI, 52e72f9
Model against transistors, three DC codes             +/-0.25 LSB   -0.063 to 0.047 LSB  every corner             model              CI, 52e72f9
Op-amp 1 unity-gain frequency, in place               >= 150 MHz    170 to 290 MHz       every corner, -40/85 C   extracted network  CI, 52e72f9
Op-amp 1 UGF, op-amp and network drawn                >= 150 MHz    164 to 267 MHz       every corner             extracted core     CI, 52e72f9
Op-amp 1 phase margin                                 >= 45 deg     59.7 to 67.0 deg     every corner, -40/85 C   extracted network  CI, 52e72f9
Op-amp 2 phase margin                                 >= 45 deg     75.7 to 86.9 deg     every corner, -40/85 C   extracted network  CI, 52e72f9
Common-mode phase margin, both clock phases           >= 45 deg     52.6 to 64.3 deg     every corner, -40/85 C   extracted network  CI, 52e72f9
Bias start-up ratio                                   0.95 to 1.05  1.000                every corner             schematic          CI, 52e72f9
Input-referred noise, 1 kHz to 2 MHz (estimate)       <= 80 uV      68.4 uV              slow, 85 C               extracted network  CI, 52e72f9
Power-down current, vdd, vrefp and vrefn              <= 5 uA       4.01 uA              fast, 1.32 V, 85 C       extracted core     CI, 52e72f9
Calibration logic against the model, code for code    0 errors      0 of 581,290         one run                  logic testbench    CI, 52e72f9
Unknown outputs after reset                           0 bits        0                    one run                  logic testbench    CI, 52e72f9
Worst setup slack, 5 % derate                         >= 0 ns       0.37 ns              slow, 1.08 V, 125 C      routed logic       CI, 52e72f9
Worst hold slack, 5 % derate                          >= 0 ns       0.09 ns              fast, 1.32 V, -40 C      routed logic       CI, 52e72f9
Detailed-route violations                             0             0                    one run                  routed logic       CI, 52e72f9
====================================================  ============  ===================  =======================  =================  ===========

The model rows run at every corner and again at ss, 1.08 V, 85 C with slow passives, the loop's worst corner, with three mismatch samples each. The corrected SNDR reads 68.9 to 69.5 dB at typical, 65.6 to 66.7 dB at slow, 65.0 to 65.8 dB at the slow corner's hot end and 69.7 to 70.2 dB at fast, and the estimate error is largest at the hot end (0.043 to 0.057 %). The power-down currents are averaged 1.0 to 2.0 us after pd rises, because the leakage still rises for about 0.75 us.

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis and its devices are silent in transient. The SNDR on transistors comes from a Hann-windowed spectrum of one 256-cycle record, which spreads over about 8 dB from record to record even for an ideal loop. The calibrated SNDR needs records far longer than a transistor run, so it is judged on the model.

Ports
-----

hemdsm
~~~~~~

============  =========  =====  ====================================================================
Port          Direction  Width  Description
============  =========  =====  ====================================================================
vdd, vss      supply     1      1.08 to 1.32 V, one supply for the analog blocks and the in-loop logic
vcm           input      1      common mode, 0.6 V
vrefp, vrefn  input      1      references at vcm +/- 0.25 V, decoupled on chip
vinp, vinn    input      1      differential input, 1.0 V peak-to-peak full scale around vcm
clk           input      1      64 MHz, 50 % duty cycle
pd            input      1      power-down, active high
tst           input      1      test bit, passed to the DAC on the falling clock edge
sel           input      16     one-hot unit under test, sel[15] selects the test unit itself
q             output     15     thermometer code, changes after the falling edge
============  =========  =====  ====================================================================

hemdsm_cal
~~~~~~~~~~

============  =========  ==========  ======================================================================
Port          Direction  Width       Description
============  =========  ==========  ======================================================================
clk           input      1           the modulator's clock, 64 MHz
rst_n         input      1           asynchronous reset, active low
pd            input      1           the modulator's power-down, active high
q             input      15          code from the modulator
cal_en        input      1           calibration enable
len_log2      input      5           correlation window, 2^len_log2 active cycles
hold_log2     input      5           PRBS hold, 2^hold_log2 active cycles
factor_index  input      4           unit whose factor is read on factor
tst           output     1           test bit to the modulator
sel           output     16          unit under test to the modulator
y             output     20, signed  corrected output, in 2^-14 of a test unit
factor        output     16, signed  factor of the unit chosen by factor_index
rotation      output     4           rotations completed, holds at 15
============  =========  ==========  ======================================================================

Connect tst, sel and q straight to the modulator, and clock both blocks from the same clk pin.

Calibration settings and readout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The inputs below are meant to be held static by a register block of the receiver. Set len_log2 and hold_log2 while rst_n is low, and keep them static, because the window and hold counters follow them at once.

=============  ==========  ==========  ==================================================================
Field          Width       Use         Description
=============  ==========  ==========  ==================================================================
cal_en         1           1           1 runs the estimator, 0 freezes it while the factors still correct y
len_log2       5           20          window length L = 2^len_log2 active cycles, 10 to 24, and at least hold_log2 + 1
hold_log2      5           13          PRBS hold N = 2^hold_log2 active cycles, at least 4
factor_index   4           0 to 15     selects the factor read on factor
factor         16, signed  read        c_i in 2^-14 of the test unit, within +/-2048 (+/-1/8); 0 for unit 15
rotation       4           read        rotations completed since reset, holds at 15
=============  ==========  ==========  ==================================================================

Using hemdsm-wake
-----------------

Power-up
~~~~~~~~

Apply vdd, vcm, vrefp and vrefn with pd high and rst_n low, and start clk. With every factor at zero after reset, y is the uncorrected code scaled to 2^14 (2k - 15) for a code k. Then set len_log2 and hold_log2, release rst_n, raise cal_en and drive pd low. The modulator wakes as described below, and the calibration logic waits 96 cycles after its own copy of pd falls before it starts to correlate.

Clock
~~~~~

clk must be 64 MHz with a 50 % duty cycle and must keep running during wake-up. The comparators sample on the rising edge and the DAC latches pass the code on the falling edge, so every DAC updates half a period after the sample. The code q changes after the falling edge and is stable at the rising edge. The DAC latch that holds tst closes up to 1 ns after the rising edge at the slow corner, so tst must not change within 1.5 ns after a rising edge, nor within 0.5 ns before a falling edge. sel must be one-hot. It drives the multiplexer without a latch, so a change of sel moves the unit under test within the DAC pulse that is running. hemdsm_cal launches tst and sel from the rising edge, changes sel only at the start of a window, and its flow holds both outputs to the window of tst.

Power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~

While pd is high the bias mirrors are pulled to their rails, the ladder and the DAC reference rails are opened, both integrating capacitors are shorted, and one clock gate at the clk input holds every internal clock low. The test bit is held at zero ahead of its latch, so nothing toggles even with clk and tst running. After pd falls the bias and the op-amps start, int2 is released on the 16th gated clock edge and int1 on the 17th, and the loop settles within about 20 cycles.

The input resistors stay connected in power-down, so the source that drives vinp and vinn still supplies a current (see Electrical characteristics).

hemdsm_cal freezes its estimator while pd is high and for 96 cycles after it falls, and holds every factor, so an estimate goes on across DRX bursts shorter than one window. y is still corrected every cycle.

References
~~~~~~~~~~

vrefp and vrefn must come from a source of at most 10 ohm a pin, which every testbench uses. DAC1 takes its reference straight from the pins, behind its own rail switch inside the core (about 114 ohm across both sides at typical). The ladder, DAC2 and the ELD DAC take theirs through a second path of rppd bars with its own decoupling, so their charge kicks reach DAC1 only through the source impedance.

Calibration
~~~~~~~~~~~

The test bit is a PRBS chopped by a square wave of 16 cycles (4 MHz, above the band), so it has almost no power in the band, and an input anywhere in the band does not leak into the correlation. The PRBS is held for N = 2^hold_log2 cycles, and every pair of holds carries one bit and its inverse, so the test bit is balanced within every window. Its bits change a quarter of a chop period after a chop edge, where the running sum of the test bit sits at its mean.

The logic measures one unit a window of L = 2^len_log2 active cycles. It alternates test-unit windows (sel[15]) with unit windows in the order t, 0, t, 1, ..., t, 14, so one rotation is 30 windows. For each window it accumulates the code part of y (the code and the filtered factors of its code bits, without the test bit) times a reference, which is the PRBS times a cosine at 4 MHz from a 16-entry table, delayed by the loop's lag. At the end of each test-unit window a divider forms the factor of the unit measured in the window before, as that unit's correlation against the mean of the two test-unit correlations on either side. Drift between windows therefore cancels. The factor c_i is the unit's error against the test unit, c_i = w_i / w_t - 1, with 14 fractional bits, and it enters y from the cycle after it is written. The divider is serial, so a new factor is written D_DIV active cycles (960 by default) after the end of its test-unit window, which is why a window must be at least 2^10 cycles long. The first rotation correlates uncorrected codes, so the factors are valid from the second rotation on (rotation at 2 or more).

A factor is clamped to +/-1/8 (+/-2048). A window whose test-unit correlation is below a quarter of its expected size, or of the wrong sign, leaves the old factor in place.

The corrected output is

.. math::

   y[n] = 2^{14} (2k[n] - 15) + h[n], \qquad
   h[n] = \left\lfloor \frac{h[n-1] + 2^{14}\, t[n-1] + \sum_{i=0}^{15} b_i[n-1]\, c_i}{2} \right\rfloor

where k is the code, t the test bit and b_i the bit (+1 or -1) that unit i carried. h steps on every clock, power-down included. It is reset to 0, and the first clock after reset adds the pipeline stage's reset test bit of -1. The test bit and the factor part of y are low-passed because DAC2 and the ELD DAC follow the code alone, so in the band the loop makes DAC1 divided by (1 + k2 sT) follow the input. A term that entered y unfiltered would stay in the band high-passed, a unit error only about 12.5 dB below itself. The correlator's code part, which leaves the test bit out, takes the same filter on its factor part. The test bit's remaining share of y lies near 4 MHz and its odd harmonics, where the decimator that follows removes it. With the product settings (len_log2 = 20, hold_log2 = 13) one window takes 16.4 ms and one rotation 0.49 s, so the factors are valid about 1 s after calibration starts. The logic testbench runs len_log2 = 10 and hold_log2 = 5. Shorter windows give a noisier estimate.

In the transistor testbenches the test bit toggles every cycle on the test unit instead, and sel is held at sel[15].

Loop model
----------

The Python model in ``model/`` predicts the codes of the transistor modulator and is the reference that the calibration logic matches bit for bit. It integrates the loop's equations exactly over each clock period (a state-space system in physical units, with the DAC update at T/2 plus the measured delay), with both op-amps' DC gain, unity-gain frequency and second pole, op-amp 1's gain against its swing, the sixteen DAC1 units, the ELD DAC, the resonator, the fifteen comparator thresholds and the input noise as a seeded random input. It runs the calibration in the logic's fixed point.

Every model run measures its own parameters with block testbenches through the corner and mismatch sample of that run (``model/params.py``, decks in ``model/decks/``). The extracted core gives the DAC1 units, its rails and op-amp 1's gain in place, op-amp 2 in its network gives its gain, its output common mode and a DAC2 unit, fifteen comparators on the ladder give the thresholds by successive approximation, the DAC driver gives the delay, and ``.noise`` of the extracted core gives the input noise. In the CI run of commit 52e72f9 this took 67 to 89 CPU-s a run. The threshold search spans +/-95 mV in eight steps and refuses a threshold at either end of it. Three known departures remain. The end thresholds sit about 25 mV inside the ladder's, where the thresholds testbench on the whole flash finds 5 to 13 mV. The ELD capacitors come from their geometry, not from the cell. The DAC2 units are taken as equal, and DAC2 and the ELD DAC move with DAC1's delay, although the driver moves them about 0.15 ns earlier.

The ``model`` testbench calibrates two rotations at L = 2^19 and N = 2^13 with 1 % sigma unit errors (their seed follows the mismatch sample), then records 2^20 cycles of y (128 holds of the test bit) for the SNDR of a -3 dBFS tone near 0.5 MHz. The product runs L = 2^20. The estimate against L was taken by ``make model-length`` on 2026-12-21 at nominal parameters, three unit seeds each, before the factor part of y was low-passed:

==========  ================  ===========  ===========
len_log2    est_rms (rms)     range        SNDR (dB)
==========  ================  ===========  ===========
16          0.090 %           0.071-0.112  63.3-65.3
17          0.060 %           0.052-0.068  63.4-65.8
18          0.057 %           0.045-0.070  63.5-65.7
19          0.050 %           0.045-0.055  63.6-66.1
20          0.047 %           0.043-0.052  63.7-66.0
==========  ================  ===========  ===========

The error levels off from 2^19 on, and 2^19 costs half the CPU time of 2^20, so the testbenches run 2^19. The sweep was not repeated after the filter.

The loop is stable over RC scales of 0.8 to 1.35. ``make rc-sweep`` (nominal parameters, no noise, test bit toggling, run on 2026-12-21) gives an SQNR of 66.3 dB at 0.8, 70.6 dB at 1.0 and 75.0 dB at 1.35, with y2 within 0.53 V differential. The ``loop`` testbench repeats the sweep in CI with each corner's measured blocks.

Electrical characteristics
--------------------------

===========================================  ============================  =====================================
Parameter                                    Value                         Conditions
===========================================  ============================  =====================================
Supply                                       1.08 to 1.32 V                -40 to 85 C
Full scale                                   1.0 V peak-to-peak            differential
LSB                                          66.7 mV                       full scale / 15
Mean code                                    7.5 + 15 vd / 1.0 V           differential input vd
Test unit                                    half an LSB                   tst
Input resistance                             9.88 kohm a side              typical
Input current in power-down, at most 15 uA    11.1 uA                       fast, +0.5 of full scale
First-integrator HD3 at the -3 dBFS swing    -81.0 to -76.4 dBc            every corner, -40/85 C
First-integrator saturation margin           53.6 to 144.8 mV              every corner, -40/85 C
Op-amp 2 unity-gain frequency, in place      180 to 309 MHz                every corner, -40/85 C
Op-amp output common mode                    -7.9 to 3.7 mV                every corner, -40/85 C
Flash threshold error, behind op-amp 2       5.4 to 13.4 mV                every corner
Falling clk to the latest DAC bit            0.52 to 1.26 ns               every corner
DAC1 rail spread, mean of each pulse (rms)   0.02 to 0.17 mV               every corner, every run
y1 swing from vcm                            0.004 to 0.19 V               every corner, every run
y2 room to either rail                       0.26 to 0.53 V                every corner, every run
===========================================  ============================  =====================================

These are the project's own rows of the same CI run, from the extracted core or network except for the flash threshold and the DAC delay, which are schematics. Outside CI, ``make offsets`` on 2026-12-22 read a comparator offset of 6.7 mV rms at typical and 7.2 mV at ss, 1.08 V, 85 C, as the spread of the fifteen thresholds about a straight line over thirty mismatch samples. The end comparators spread most, up to 8.7 mV sigma at typical.

Plots
-----

.. image:: plots/tone_spectrum.png
   :alt: spectrum of the -3 dBFS tone record at the typical corner

The spectrum of the transistor tone record is drawn by ``benches/plot_tone.py`` from the CI run of commit 52e72f9.

.. image:: plots/wake.png
   :alt: running mean of the code after the release of power-down

The running mean after the power-down release at +0.5 of full scale is drawn by ``doc/plots/make_wake.py`` from the wake runs of the CI run of commit 52e72f9, one a corner.

.. image:: plots/dc_transfer.png
   :alt: mean code against a DC input on transistors

The DC means on transistors at -0.5, 0 and +0.5 of full scale are drawn by ``doc/plots/make_dc.py`` from the dc_m05, dc_0 and dc_p05 runs of the same CI run. The model's curve is its mean over the same window (``model.run.dc_codes``) at the nominal parameters, not at the parameters that each corner's block testbenches give.

.. image:: plots/calibration_spectrum.png
   :alt: model spectrum of y with the calibration disabled and after two rotations

.. image:: plots/calibration_factors.png
   :alt: factors of the fifteen units over the calibration windows

The model's spectra and factors are drawn by ``python3 doc/plots/make_calibration.py both --len-log2 19 --seed 0``, which runs the loop model at its nominal parameters with 1 % sigma unit errors (seed 0) and a -3 dBFS tone near 0.5 MHz, with hold_log2 = 13. On commit 52e72f9, with the calibration disabled (cal_en low), y gave an SNDR of 54.2 dB, and after two rotations 67.8 dB with the factors within 0.032 % rms of the true unit errors. These runs illustrate the calibration and are not the specification's rows, which take the block parameters of each corner.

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

Two cases fail there and are listed in ``signoff/pending``. At ff, 1.08 V, 85 C the first integrator misses its HD3 and saturation rows by 1.5 dB and 3 mV. At ff, 1.32 V, 85 C with slow passives op-amp 1's common-mode loop in its testbench peaks near 2.5 MHz with its phase rising through 180 deg, which the measurement refuses. The op-amp 2, common-mode, int1, threshold and start-up rows were run again on 2026-12-21 with op-amp 2's own cell (its 2.7 kohm nulling resistor), which gives op-amp 2 a margin at every crossed corner. The other rows are from the runs before that change.

One transistor tone was run at ss, 1.08 V, 85 C with the tone on bin 2 (500 kHz), so that its third harmonic falls in band. It gave an SNDR of 58.3 dB, HD3 of -74.6 dBc and HD2 of -78.3 dBc against the tone, and the in-band floor is set by the shaped noise near the band edge (bins 7 to 8 at -69 and -62 dB), not by distortion.

Layout
------

The core is drawn by ``layout/core.tcl`` (``make layout``) as one block of 232 x 524 um. The sixteen DAC1 units and the Rin bars form one common-centroid array of rppd bars with dummies at both ends. The Rg bars lie outside it, C1 is a p n n p row, op-amp 1 has its input pair in common centroid, and the DAC1 drivers, rail switches and reset switches are placed below. The core has no DRC error and matches its schematic in LVS (``signoff run signoff/core.toml``). Magic's extraction is simulated with the fingers of each device merged into one instance with m set to the finger count, which gives the same figures.

.. image:: plots/core_layout.png
   :alt: layout of the core

hemdsm_cal is placed and routed by ``bash flow/run.sh`` (``make flow``) in the stock OpenROAD flow on sg13g2_stdcell, repaired at the slow and the fast corner and then timed one corner at a time from the extracted parasitics. In the CI run of commit 52e72f9 it has 7,200 cells with 109,397 um2 of cell area in a core of 420 x 420 um on a die of 460 x 460 um, and the flow took 18.2 minutes of wall time and 31 CPU-minutes on two threads.

Loop coefficients
-----------------

The derivation of the loop coefficients and the measured loop delays are given in the Loop coefficients document.
