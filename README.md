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

Every figure below is from the schematic with estimated wire loads, none from an extracted layout, and the model rows wait for the model. All but the tone row come from the CI run: `.ci/run` in a clean clone of commit bc3fe9d on 2026-12-20, which ran `signoff run signoff/hemdsm.toml` in 43 minutes on 8 cores and ended SIGNOFF FAIL on the rows now listed in `signoff/pending`. A second CI run of the next commit repeated every DC, wake-up and power-down figure to the last digit, and both simulator stops at the same instants, before it was stopped. The tone row comes from `signoff sim signoff/hemdsm.toml tone --corner typical` on 2026-12-20, alone on a quiet machine, after the tone deck moved its test-bit change to 3 ns. Every row that is missed stands in `signoff/pending`, with its figure.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| tone_typical, SNDR of a -3 dBFS tone, 256 cycles | >= 60 dB | 57.3 dB | typical | open: missed |
| active_power | <= 4 mW | 1.68 mW | typical | met |
| wake_time | <= 1.5 us | 0.50 us (typical, fast); no figure at slow | all three | open: ngspice stops at slow |
| dc_m05, -0.5 of full scale | +/-0.5 LSB | -0.016, 0.141, 0.000 LSB | typical, slow, fast | met |
| dc_zero | +/-0.5 LSB | 0.000, 0.250, -0.016 LSB | typical, slow, fast | met |
| dc_p05, +0.5 of full scale | +/-0.5 LSB | 0.031, 0.375 LSB; no figure at fast | typical, slow, fast | open: ngspice stops at fast |
| dc_p05_mismatch, two samples | +/-0.5 LSB | 0.047, 0.063 LSB | typical | met |
| ugf_opamp1 | >= 150 MHz | 167 to 301 MHz | all, at -40 and 85 C | met |
| pm_opamp1 | >= 45 deg | 63.8 to 70.0 deg | all, at -40 and 85 C | met |
| pm_opamp2 | >= 45 deg | 69.3 to 77.2 deg | all, at -40 and 85 C | met |
| pm_cmfb, both op-amps | >= 45 deg | 48.7 to 55.3 deg | all, at -40 and 85 C | met |
| startup_bias | 0.95 to 1.05 | 1.000 | all three | met |
| noise_input, .noise estimate | <= 80 uV | 69.0 uV | slow at 85 C | met |
| pd_current, sum of pin magnitudes | <= 5 uA | 5.01 uA | fast | open: missed by 0.01 uA |
| mux_rotation, wrong unit bits | 0 | 0 of 2,048 checks | all three | met |
| wake_release_int2 / int1 | 16 / 17 edges | 16 / 17 | all three | met |
| sndr_model, estimate_model, agree_* | | not built | | open: model |
| cal_bench, cal_reset, flow_* | | not built | | open: calibration logic |

The whole transistor modulator has 959 transistors. Its CPU cost in the CI run, with eight simulations sharing eight cores, was 5.9 to 7.9 CPU-s a cycle for the DC and wake-up runs (reltol 1e-3, 90 to 101 timepoints a cycle) against a budget of 4. The tone run alone on a quiet machine took 5.4 CPU-s a cycle at 96 timepoints. A DC run alone on a quiet machine at reltol 2e-3 took 4.9 CPU-s a cycle at 70 timepoints.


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
