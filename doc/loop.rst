Loop coefficients
=================

The loop filter is a second-order CIFB chain with a direct path for the excess loop delay. Normalised to the clock period T and to full scale (so the quantizer and the DAC together have a gain of one), the filter seen by the DAC is

.. math::

   L(s) = \frac{k_1}{(sT)^2} + \frac{k_2}{sT} + k_0

and it must give the sampled response of the discrete-time loop filter of the NTF :math:`(1 - z^{-1})^2`, that is :math:`l[n] = n + 1` for :math:`n \ge 1`.

Derivation
----------

The DAC holds each code for one period, starting :math:`t_d = 0.5 T + \delta` after the sampling edge, where :math:`\delta` is the extra delay of the latches, the DAC drivers and op-amp 2. Sampling the response of each path to that pulse at :math:`t = nT` gives, for :math:`n \ge 2`,

.. math::

   k_1 (n - 1.5 - \delta/T + 0.5) + k_2 = n + 1

so :math:`k_1 = 1` and :math:`k_2 = 2 + \delta/T`. At :math:`n = 1` the pulse is still on and the direct path adds its whole step:

.. math::

   k_0 = 2 - \tfrac{1}{2}(0.5 - \delta/T)^2 - k_2 (0.5 - \delta/T)

With no extra delay this gives the textbook :math:`k_0 = 0.875`, :math:`k_2 = 2`. The first cut is sized for :math:`\delta = 0.1 T` (1.6 ns), which gives :math:`k_2 = 2.1` and :math:`k_0 = 1.08`.

The coefficients map onto the components of the two integrators as

.. math::

   k_1 = \frac{T^2}{R_{in} C_1 \, R_2 C_2}, \qquad
   k_2 = \frac{15\, T}{R_{u2} C_2}, \qquad
   k_0 = \frac{15\, C_u}{C_2}

so :math:`k_1` sets only the product of the two time constants, and the split between them is free. It is chosen for the swing of the first integrator (see Swing of the first integrator).

Measured delay
--------------

The comparators sample on the gated clock, which lags clk by the clock gate and its buffers, and the DAC bits follow the falling edge of clk through the latches and the multiplexer. The multiplexer testbench (``benches/mux.sp``, run by ``signoff sim`` at each corner) gives:

===========================================  =======  =====  =====
Delay (ns)                                   typical  slow   fast
===========================================  =======  =====  =====
rising clk to rising gated clock             0.59     0.95   0.41
falling clk to the latest DAC1 bit           0.74     1.24   0.51
falling clk to the latest DAC2 bit           0.55     0.89   0.38
DAC1 update after the sample, less T/2       0.15     0.30   0.10
===========================================  =======  =====  =====

The digital part of :math:`\delta` is therefore 0.1 to 0.3 ns. The larger part is op-amp 2, whose closed-loop bandwidth with the ELD capacitors (feedback factor near 0.5, unity-gain frequency 166 to 295 MHz from ``benches/ac2.sp``) is 80 to 145 MHz, a time constant of 1.1 to 2 ns. The sum lies at 0.08 to 0.15 T, around the design value of 0.1 T.

Component values
----------------

The first integrator runs at twice the ideal-NTF time constant and the second at half of it, :math:`R_{in} C_1 = 2T` and :math:`R_2 C_2 = T/2`, so their product is :math:`T^2` and :math:`k_1 = 1` at RC scale 1.0. C1 is two cap_cmim units a side and R2 two rppd bars in parallel a side, so both ratios are set by matched units.

=========================  ======================================  ==================================
Element                    Value at typical                        Sets
=========================  ======================================  ==================================
Rin                        9.88 kohm (15 DAC1 unit resistors)      input scale
Ru1                        148 kohm, 16 units a side               one unit = FS / 15
C1                         3.16 pF, two units of 1.58 pF           :math:`R_{in} C_1 = 2T`
R2                         4.97 kohm, two bars of 9.94 kohm        \
C2                         1.57 pF                                 :math:`R_2 C_2 = T/2`, :math:`k_1 = 1`
Ru2                        71 kohm, 15 units a side                :math:`k_2 = 15 T / (R_{u2} C_2) = 2.1`
ELD unit                   113 fF, 15 units a side                 :math:`k_0 = 15 C_{u} / C_2 = 1.08`
Rg                         760 kohm                                :math:`g = R_{in} / R_g = 0.013`
=========================  ======================================  ==================================

The ELD capacitors see the full 0.5 V swing of a driver, so one unit moves y2 by :math:`0.5\,C_u / C_2` a side, against one unit of the input (16.7 mV a side). Ru2 works the same way, which is where the factor 15 in both ratios comes from.

The resonator resistor Rg feeds y2 back into the first summing node. Its loop gain is :math:`g / (s^2 R_{in} C_1 R_2 C_2) = g k_1 / (sT)^2`, which depends on the same product as :math:`k_1`, so at scale 1.0 it places the NTF zeros at :math:`\sqrt{g} f_s / 2\pi = 1.16` MHz, near the optimum of :math:`f_B / \sqrt{3}` for a 2 MHz band.

Swing of the first integrator
-----------------------------

The second integrator must balance DAC2 on average, so the current through R2 follows the DAC2 current and y1 carries the input. At full scale all fifteen DAC2 units drive 0.25 V into their Ru2, so

.. math::

   y_1 = 15 \frac{R_2}{R_{u2}} \cdot 0.25\,\mathrm{V} = \frac{k_2}{2} \cdot 0.25\,\mathrm{V} = 0.26\,\mathrm{V}

a side (0.19 V at -3 dBFS), with about 17 mV of ripple from one DAC1 LSB on C1. R2 and Ru2 are both rppd, so the swing does not move with the corner. With :math:`R_2 C_2 = T` the swing would be twice as large, which op-amp 1 cannot carry at 1.08 V. Halving Ru2 as well would double :math:`k_2` and leave the swing where it was. ``benches/int1lin.sp`` drives op-amp 1 to this swing at every corner and holds its HD3 and the saturation margin of every device.
