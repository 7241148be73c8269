Design review
=============

The plan was reviewed twice before design work, each time by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was shown with a failing case. The table keeps the case, its severity, the fix taken into the design and the test or run that covers it. Where the part is not built yet, the last column says so and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The corrected output subtracted the test term although the loop already makes the whole DAC sum follow the input, which left the PRBS in the output (about 18 dB SNDR).
     - Blocks SNDR
     - The output is the weighted sum of all sixteen unit bits with no test term; the correlator alone removes the test term.
     - Model and calibration logic, not built yet (``sndr_model``, ``estimate_model``, ``cal_bench``).
   * - An ELD coefficient of 0.875 assumes the DAC switches exactly at 0.5 T; the extra delay of the latches and op-amp 2 makes the fast corner unstable.
     - Blocks SNDR and the fast DC codes
     - Integrators at scale 1.0; k0 and k2 derived for 0.5 T plus the measured delay (see Loop coefficients).
     - ``dc_m05``, ``dc_zero``, ``dc_p05`` at the fast corner; the scale sweep waits for the model.
   * - The noise budget left out the noise gain of op-amp 1 (2.07).
     - Blocks input noise
     - Op-amp 1 is sized for 14 nV/rtHz over the band, flicker included.
     - ``noise_input``.
   * - A tone leaks into every correlation window; a short or unbalanced window gives estimate errors above 0.1 %.
     - Blocks the estimate
     - Held PRBS of 8192 cycles, balanced windows, triangular weighting, L = 2^20, factors from the second rotation.
     - Model, not built yet (``estimate_model`` and a tone sweep target).
   * - With the clock running in power-down, the latches and the counter toggle and draw 24 to 33 uA.
     - Blocks power-down current
     - One clock gate at the clock input stops every internal clock while pd is high.
     - ``pd_current``, with the clock running.
   * - A window restarted at each power-down never completes within a DRX on-time, so the factors never form.
     - Blocks duty-cycled calibration
     - The logic freezes its accumulators, counter, PRBS and sel through power-down and skips 96 cycles after release.
     - Calibration logic bench, not built yet.
   * - The CPU estimate of the transistor runs was low, so the tone run timed out behind the DC runs.
     - Blocks CI time
     - A budget of 4 CPU-s a cycle, measured first; the tone and wake-up rows come first, with 60 minutes each.
     - The measured cost in the README, printed by every modulator bench.
   * - The SNDR budget at the slow corner left 0.5 dB.
     - Takes all margin of ``sndr_model``
     - Resonator zeros, 59 uV noise budget, 0.05 % estimate error; a C1/C2 trim is held in reserve.
     - ``sndr_model`` at slow, when the model exists.
   * - The divider had no defined range, so one bad window could write a wild factor.
     - Costs ``cal_bench``
     - Factors clamped to 1/8; a window with a small or wrong-signed test correlation keeps the old factors.
     - ``cal_bench``, not built yet.
   * - A reset applied with pd high never reached synchronously reset flops through the gated clock.
     - Blocks ``cal_reset``
     - Asynchronous reset on every flop, pd through two flops to the estimator's clock gate.
     - ``cal_reset``, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - While calibration runs with the held test bit, the bit leaks into the output through the two-cycle loop delay and through the resonator (about 54 dB SNDR). Runs that toggle the bit every cycle push the leak out of band and hide it.
     - Blocks SNDR with calibration on
     - The test term used for the output and for the correlator must follow the loop's response to the bit, delayed by the loop and scaled by 1/(1 + g). The SNDR row must run with the held PRBS over at least 100 holds.
     - Model and logic, not built yet; the rule is in their pending rows.
   * - Noise-like traffic near DC, inside the band, leaks into a window of the held test bit (about 1 % error a window); the 0.5 MHz tone of the rows does not show it.
     - Blocks the estimate in use
     - The held bit and its correlation are to be chopped just above the band, and the estimate checked with a band-filling random input and a low tone.
     - Model and logic, not built yet; listed in pending.
   * - The power-down figure summed the signed pin currents, so a ladder left on (vrefp in, vrefn out) cancelled.
     - Hides a 40-fold miss of the power-down current
     - The figure is the sum of the magnitudes of the vdd, vrefp and vrefn currents.
     - ``pd_current``; the code test with 200 uA from vrefp to vrefn.
   * - No transistor run ever routes the test bit into a code unit, so a swapped sel line would pass every row.
     - Leaves the main technique unshown on transistors
     - A transistor bench of the DAC driver and the sixteen DAC1 units steps sel through every unit with differing codes and test bits.
     - ``mux_rotation`` at every corner.
