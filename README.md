# hemdsm-wake

hemdsm-wake is a second-order continuous-time delta-sigma ADC for one I or Q channel of an LTE receiver baseband on IHP SG13G2. It clocks at 64 MHz with a 16-level flash quantizer and converts a 2 MHz band at an oversampling ratio of 16. The first feedback DAC has sixteen rppd units, fifteen on the thermometer code and one test unit, and a multiplexer rotates a 1-bit test signal into any unit while the loop runs, so that the calibration logic can estimate every unit against the test unit and correct each code in the background. A power-down pin stops every analog current between DRX bursts, and the modulator converts again within 1.5 us of its release.

```
vinp/vinn --Rin--+--[int1: opamp, C1]--R2--+--[int2: opamp, C2]--y2--[flash: 15 StrongARM, rsil ladder]--+
                 |                         |        ^ ELD cap DAC                                          |
                 +<--DAC1 16 rppd units    +<--DAC2 15 rppd units                                          |
                 +<--Rg from y2                                                                            |
                      ^                             ^                                                      |
                      +--mux (sel, tst)<--latches<--+------------------ q[14:0] <--------------------------+
                         dacdrv: clock gate, latches, multiplexer     wakeseq: reset release    bias
```

## Results

Every figure below is from the schematic with estimated wire loads, none from an extracted layout, and the model rows wait for the model. They come from the CI run: `.ci/run` in a clean clone of commit 7365864 on 2026-12-21 with an empty HOME, which ran `signoff run signoff/hemdsm.toml` on 8 cores. It took 49 minutes and ended SIGNOFF OPEN, exit 0: every item that failed stands in `signoff/pending`. Each modulator figure had already been given, to the last digit, by a `signoff sim signoff/hemdsm.toml BENCH --corner CORNER` run of the same decks on the same day, the one simulator stop included. Every row that is missed or has no figure stands in `signoff/pending`, with its reason.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| tone_typical, SNDR of a -3 dBFS tone, 256 cycles | >= 60 dB | 68.3 dB | typical | met |
| active_power | <= 4 mW | 1.69 mW | typical | met |
| wake_time | <= 1.5 us | 0.50, 0.49, 0.50 us | typical, slow, fast | met |
| wake_time_stretch (gates nothing) | <= 0.75 us | 0.50, 0.49, 0.50 us | typical, slow, fast | met |
| dc_m05, -0.5 of full scale | +/-0.5 LSB | -0.016, -0.109, 0.016 LSB | typical, slow, fast | met |
| dc_zero | +/-0.5 LSB | 0.000 LSB, no figure at slow, -0.016 LSB | typical, slow, fast | open: ngspice stops at slow |
| dc_p05, +0.5 of full scale | +/-0.5 LSB | 0.031, 0.109, -0.016 LSB | typical, slow, fast | met |
| dc_p05_mismatch, two samples | +/-0.5 LSB | 0.016, 0.078 LSB | typical | met |
| ugf_opamp1 | >= 150 MHz | 167 to 301 MHz | all, at -40 and 85 C | met |
| pm_opamp1 | >= 45 deg | 63.8 to 70.0 deg | all, at -40 and 85 C | met |
| pm_opamp2 | >= 45 deg | 69.3 to 77.2 deg | all, at -40 and 85 C | met |
| pm_cmfb, both op-amps | >= 45 deg | 48.7 to 55.3 deg | all, at -40 and 85 C | met |
| startup_bias | 0.95 to 1.05 | 1.000 | all three | met |
| noise_input, .noise estimate | <= 80 uV | 69.0 uV | slow at 85 C | met |
| pd_current, sum of pin magnitudes, clk and tst running | <= 5 uA | 2.29 uA | fast | met |
| mux_rotation, wrong unit bits | 0 | 0 of 2,048 checks | all three | met |
| wake_release_int2 / int1 | 16 / 17 edges | 16 / 17 | all three | met |
| sndr_model, estimate_model, agree_* | | not built | | open: model |
| cal_bench, cal_reset, flow_* | | not built | | open: calibration logic |

Both planted faults are caught in that run: bias_startup_never_fires fails startup_bias, and ladder_switch_left_on fails pd_current.

The tone figure comes from a Hann-windowed spectrum of the 256-cycle record (see the design notes, "Tone figure set by the analysis, not by the circuit"). Even for an ideal loop such a short record spreads over about 8 dB from one start cycle to the next, so the 68.3 dB says more about this record than about the converter; the long records belong to the model.

The whole transistor modulator has 965 transistors. The decks run at a reltol of 3e-4, about 136 timepoints a cycle; in that CI run, with eight simulations sharing eight cores, the modulator runs took 8.5 to 10.4 s of ngspice analysis time a cycle (the tone run 9.2 s, 2,840 s for 307 cycles) against a budget of 4 CPU-s a cycle, which is missed. A copy of the dc_p05 deck at fast run by hand alone, at a reltol of 1e-3 and an abstol of 0.1 pA, took 5.3 s a cycle at 98 timepoints, but at 1e-3 single runs stopped more often (see the design notes).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 and `signoff`, the project's sign-off tool. `signoff run` judges every row of the specification at its corners and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of what is not met yet.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run        # installs the Python packages, then runs `make test`
make tone           # transistor tone run at typical, spectrum in doc/plots/tone_spectrum.png
```

`make test` is the test command. It netlists every cell from its xschem source, runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the cells (core, int2, flash, hemdsm) |
| benches/ | ngspice testbenches and the code measurements |
| signoff/ | configuration, the copy of the locked limits, pending |
| doc/ | datasheet, loop coefficients, design review, design notes, plots |
| tests/ | unit tests, test cases and planted faults |
