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
     - ``sndr_model``, ``estimate_model`` and ``cal_bench``. A model test checks y against known unit errors. The output was later given a low-passed factor part (see the Calibration section of the datasheet), because the unit mismatch otherwise stays in the band high-passed by k2 sT / (1 + k2 sT).
   * - An ELD coefficient of 0.875 assumes the DAC switches exactly at 0.5 T; the extra delay of the latches and op-amp 2 makes the fast corner unstable.
     - Blocks SNDR and the fast DC codes
     - Integrators at scale 1.0; k0 and k2 derived for 0.5 T plus the measured delay (see Loop coefficients).
     - ``dc_m05``, ``dc_zero``, ``dc_p05`` at the fast corner; ``loop_rc_sweep`` at every corner, and ``make rc-sweep``.
   * - The noise budget left out the noise gain of op-amp 1 (2.07).
     - Blocks input noise
     - Op-amp 1 is sized for 14 nV/rtHz over the band, flicker included.
     - ``noise_input``.
   * - A tone leaks into every correlation window; a short or unbalanced window gives estimate errors above 0.1 %.
     - Blocks the estimate
     - Held PRBS of 8192 cycles, balanced windows, triangular weighting, L = 2^20, factors from the second rotation.
     - ``estimate_model`` and the cases ``est_tone10k`` and ``est_edge`` (10 kHz and 1.99 MHz). No sweep of the tone from 0.1 to 2 MHz was made. The triangular weighting was replaced by the chopped test bit.
   * - With the clock running in power-down, the latches and the counter toggle and draw 24 to 33 uA.
     - Blocks power-down current
     - One clock gate at the clock input stops every internal clock while pd is high.
     - ``pd_current``, with the clock running.
   * - A window restarted at each power-down never completes within a DRX on-time, so the factors never form.
     - Blocks duty-cycled calibration
     - The logic freezes its accumulators, counter, PRBS and sel through power-down and skips 96 cycles after release.
     - ``cal_bench``, whose cases hold pd pulses inside a window, in a chop period, across a window end and during a division; ``est_pd_window`` and ``est_pd_chop`` on the model.
   * - The CPU estimate of the transistor runs was low, so the tone run timed out behind the DC runs.
     - Blocks CI time
     - A budget of 4 CPU-s a cycle, measured first; the tone and wake-up rows come first, with 60 minutes each.
     - The measured cost in the README, printed by every modulator bench.
   * - The SNDR budget at the slow corner left 0.5 dB.
     - Takes all margin of ``sndr_model``
     - Resonator zeros, 59 uV noise budget, 0.05 % estimate error; a C1/C2 trim is held in reserve.
     - ``sndr_model`` at slow (64.8 to 65.2 dB). That is below the 65 dB at which the trim is added, and the trim is listed in ``signoff/pending``.
   * - The divider had no defined range, so one bad window could write a wild factor.
     - Costs ``cal_bench``
     - Factors clamped to 1/8; a window with a small or wrong-signed test correlation keeps the old factors.
     - ``cal_bench``, with a case that forces bad windows and both clamps.
   * - A reset applied with pd high never reached synchronously reset flops through the gated clock.
     - Blocks ``cal_reset``
     - Asynchronous reset on every flop, pd through two flops to the estimator's clock gate.
     - ``cal_reset``, with pd high and low.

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
     - ``sndr_model``, run with the chopped held bit over 128 holds. The test term follows the fix of the third review (chop above the band, flips a quarter period after an edge) rather than a delayed and scaled copy of the bit.
   * - Noise-like traffic near DC, inside the band, leaks into a window of the held test bit (about 1 % error a window); the 0.5 MHz tone of the rows does not show it.
     - Blocks the estimate in use
     - The held bit and its correlation are to be chopped just above the band, and the estimate checked with a band-filling random input and a low tone.
     - ``est_noise`` (random input at -12 dBFS filling the band) and ``est_tone10k``.
   * - The power-down figure summed the signed pin currents, so a ladder left on (vrefp in, vrefn out) cancelled.
     - Hides a 40-fold miss of the power-down current
     - The figure is the sum of the magnitudes of the vdd, vrefp and vrefn currents.
     - ``pd_current``; the code test with 200 uA from vrefp to vrefn.
   * - No transistor run ever routes the test bit into a code unit, so a swapped sel line would pass every row.
     - Leaves the main technique unshown on transistors
     - A transistor bench of the DAC driver and the sixteen DAC1 units steps sel through every unit with differing codes and test bits.
     - ``mux_rotation`` at every corner.

Review of the first cut
-----------------------

The first whole circuit was reviewed a third time, by reviewers who read its netlists and CI waveforms, ran short block simulations and ideal loop models, and reported each fault with a failing case. The fixes below are in the circuit and its benches. Where the part is not built yet, the last column says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - y1 carries the input as well as the shaped error (0.37 V a side at -3 dBFS), so op-amp 1's output pmos left saturation at ss, 1.08 V, 85 C (HD3 about -58 dBc), and the tone and DC rows could not show it.
     - Blocks the model's SNDR and the low-supply tone
     - C1 doubled and R2 halved, so Rin C1 = 2 T, R2 C2 = T / 2 and y1 swings half as far; op-amp 1's output stage carries twice the current.
     - ``int1_hd3`` and ``int1_sat_margin`` at every corner and both temperature ends; ``swing_y1_*`` in every modulator run; the bin-2 tone at ss, 1.08 V, 85 C in the crossed-corner table. The model takes op-amp 1's gain against swing from the extracted core.
   * - Halving Ru2 with R2 doubles k2 and leaves y1 where it was (48 dB in an ideal loop).
     - Would have broken every loop row
     - Ru2 and C2 kept; the coefficients recomputed in Loop coefficients.
     - ``dc_m05``, ``dc_zero``, ``dc_p05`` and ``code_rms_*`` at every corner.
   * - The CMFB tail of both op-amps was out of saturation at slow and fast, which moved the output common mode by +/-11 mV.
     - Costs ``pm_cmfb`` and the flash thresholds
     - Wider pair, smaller degeneration, eight times the reference current in the tail, split unequally.
     - ``pm_cmfb`` and ``cm_output`` at every corner, both temperatures and both clock phases; ``int1_sat_margin`` checks every op-amp 1 device.
   * - The end comparators follow y2's common mode, and the flash bench drove an ideal one.
     - Costs the model's SNDR and the DC rows
     - y2 enters the flash through 200 ohm and 1.5 pF a side, so y2 and the taps kick alike; the thresholds are taken behind op-amp 2 in its integrator.
     - ``flash_threshold_error`` at every corner. The sensitivity itself (about 2 mV a mV) is not removed and is listed in ``signoff/pending``.
   * - DAC1 shared the reference pins with the ladder, DAC2 and the ELD DAC, so the ELD kicks could dip DAC1's rail by a code-times-code error.
     - Costs the model's SNDR in use
     - DAC1 takes its reference from the pins on its own path; the ladder, DAC2 and the ELD DAC take theirs through rppd bars with their own decoupling. The datasheet states a 10 ohm source, and every bench uses it. DAC1's rail switches are three times wider (about 114 ohm across both sides at typical), because the rail's mean over a pulse follows the switched charge times the resistance behind it.
     - ``ripple_*`` in every modulator run (DAC1's rail inside the core, averaged over each pulse).
   * - The phase margin was folded with a modulo, so a wrong-signed loop or a margin beyond 180 deg passed.
     - ``pm_opamp1``, ``pm_opamp2`` and ``pm_cmfb`` could not fail
     - The phase is unwrapped from the low-frequency end, and the measurement fails on a wrong sign or a margin above 180 deg.
     - ``benches/loopgain.py`` and its tests; the planted fault ``cmfb_sense_reversed`` on ``pm_cmfb``.
   * - The UGF took the last 0 dB crossing.
     - ``ugf_opamp1`` could pass falsely
     - The first falling crossing, and a failure if the gain comes back above 0 dB.
     - ``benches/loopgain.py`` and its tests; ``ugf_opamp1``, ``ugf_opamp2``.
   * - The modulator decks saved only the codes, so a stuck test unit, the integrator swing and the rails were never seen.
     - DC and wake rows could pass with the test unit stuck
     - Every modulator deck saves y1, y2, vcm, the test unit's bit and DAC1's rails.
     - ``swing_y1_*``, ``headroom_y2_*``, ``tst_toggles_*`` and ``ripple_*`` in every modulator run, at every corner.
   * - The DC rows read only the mean, which a loop cycling over every code keeps.
     - The stability cover at fast could not fail
     - The code rms over the same window is printed.
     - ``code_rms_*`` at every corner.
   * - The wake measurement accepted a record of any length, and nothing checked where a record starts.
     - ``wake_time`` and the DC rows could pass a broken measurement
     - The running mean must stay in the band for 32 cycles before the record ends.
     - Tests of the hold, the record start, sampling before the edge, a non-periodic wake record end to end, and a white-noise SNDR averaged over 400 records.
   * - The power-down bench never converted first, and ran at zero input.
     - ``pd_current`` was taken in a state the circuit never reaches
     - The bench converts at +0.5 of full scale until 385 ns, then enters power-down.
     - ``pd_current`` and ``pd_input_current``.
   * - A held test bit flipped on a chop edge leaves an impulse in y.
     - Blocks the model's SNDR at slow
     - Flip a quarter of a chop period after the edge.
     - ``sndr_model`` at slow, run with the chopped held bit.
   * - Correlating with t itself picks up the chop harmonics where the NTF is large.
     - Blocks the estimate
     - Fundamental reference, interleaved test-unit windows.
     - ``estimate_model`` and ``est_drift`` (RC drifting 1 % over the run).
   * - The logic bench's shortened length turned t into a plain held PRBS.
     - Costs the logic bench's coverage
     - N = 32 in the logic bench.
     - ``cal_bench`` at len_log2 = 10 and hold_log2 = 5.
   * - At ss, 1.08 V, 85 C, where no model row ran, the corrected SNDR missed 64 dB, because y carried the test bit unfiltered.
     - Blocks the model's SNDR
     - Test bit low-passed with the factor part; latch pairs enlarged.
     - ``sndr_model_hot`` and ``estimate_model_hot``.
