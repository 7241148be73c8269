# hemdsm-wake

hemdsm-wake is a second-order continuous-time delta-sigma ADC for one I or Q channel of an LTE receiver baseband on IHP SG13G2. It clocks at 64 MHz with a 16-level flash quantizer and converts a 2 MHz band at an oversampling ratio of 16. The first feedback DAC has sixteen rppd units, fifteen on the thermometer code and one test unit, and a multiplexer rotates a 1-bit test signal into any unit while the loop runs, so that the calibration logic can estimate every unit against the test unit and correct each code in the background. A power-down pin stops every analog current between DRX bursts, and the modulator converts again within 1.5 us of its release.

The IP has two parts: the analog modulator `hemdsm` (transistors, SPICE levels over xschem cells) and the calibration logic `hemdsm_cal` (SystemVerilog, taken through the stock OpenROAD flow on sg13g2_stdcell). A Python loop model ties them together. It takes its parameters from block testbenches at each corner and mismatch sample, predicts the transistor codes, judges the calibration over records far longer than a transistor run, and is the reference that the logic matches code for code.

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

The figures below come from the CI run: `.ci/run` in a clean clone of commit 52e72f9 on 2026-12-22 with an empty HOME, which ran `signoff run` on `signoff/hemdsm.toml` and `signoff/core.toml` on 8 cores. It took 64 minutes of wall time and ended SIGNOFF OPEN for hemdsm and SIGNOFF PASS for the core, exit 0. The first integrator and DAC1 (the core) are simulated from their extracted layout wherever they appear; every other block, op-amp 2's own cell among them, is a schematic with estimated wire loads. The model rows run the Python loop model with parameters that block testbenches measure at the same corner and mismatch sample, the core among them from its extraction; the logic rows run the RTL in Icarus and the stock OpenROAD flow. Every row that is missed or has no figure stands in `signoff/pending`, with its reason. The model_cpu and model_cases_cpu figures come from the clean-clone `.ci/run` of commit ff5d822 on 2026-12-22 (exit 0, the same verdicts), in which every other figure came out the same.

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| tone_typical, SNDR of a -3 dBFS tone, 256 cycles | >= 60 dB | 66.4 dB | typical | extracted core | met |
| active_power | <= 4 mW | 2.76 mW | typical | extracted core | met |
| wake_time | <= 1.5 us | 0.47 to 0.49 us | all three | extracted core | met |
| wake_time_stretch (gates nothing) | <= 0.75 us | 0.47 to 0.49 us | all three | extracted core | met |
| dc_m05, -0.5 of full scale | +/-0.5 LSB | -0.08 to -0.02 LSB | all three | extracted core | met |
| dc_zero | +/-0.5 LSB | 0.00 LSB | all three | extracted core | met |
| dc_p05, +0.5 of full scale | +/-0.5 LSB | -0.02 to 0.09 LSB | all three | extracted core | met |
| dc_p05_mismatch, two samples | +/-0.5 LSB | 0.02, 0.02 LSB | typical | extracted core | met |
| ugf_opamp1, schematic op-amp, extracted network | >= 150 MHz | 170 to 290 MHz | all, at -40 and 85 C | extracted network | met |
| ugf_opamp1_drawn, op-amp and network extracted | >= 150 MHz | 164 to 267 MHz | all three | extracted core | met |
| pm_opamp1 | >= 45 deg | 59.7 to 67.0 deg | all, at -40 and 85 C | extracted network | met |
| pm_opamp2 | >= 45 deg | 75.7 to 86.9 deg | all, at -40 and 85 C | extracted network | met |
| pm_cmfb, both op-amps, both clock phases | >= 45 deg | 52.6 to 64.3 deg | all, at -40 and 85 C | extracted network | met |
| startup_bias | 0.95 to 1.05 | 1.000 | all three | schematic | met |
| noise_input, .noise estimate | <= 80 uV | 68.4 uV | slow at 85 C | extracted network | met |
| pd_current, pin magnitudes, clk and tst running, 1.0 to 2.0 us after pd rises | <= 5 uA | 4.01 uA | fast | extracted core | met |
| agree_m05, model minus transistor mean code | +/-0.25 LSB | 0.016 to 0.047 LSB | all three | model, extracted core | met |
| agree_zero | +/-0.25 LSB | 0 LSB | all three | model, extracted core | met |
| agree_p05 | +/-0.25 LSB | -0.063 to -0.016 LSB | all three | model, extracted core | met |
| sndr_model, -3 dBFS tone after calibration | >= 64 dB | 65.6 to 70.2 dB | all three, three samples | model | met |
| sndr_model_stretch (gates nothing) | >= 67 dB | same | all three, three samples | model | missed at slow (65.6 to 66.7 dB) |
| sndr_model_hot, at ss, 1.08 V, 85 C, slow passives | >= 64 dB | 65.0 to 65.8 dB | slow at 85 C, three samples | model | met |
| sndr_model_stretch_hot (gates nothing) | >= 67 dB | same | slow at 85 C, three samples | model | missed |
| estimate_model, 1 % sigma units | <= 0.1 % | 0.015 to 0.037 % | all three, three samples | model | met |
| estimate_model_hot | <= 0.1 % | 0.043 to 0.057 % | slow at 85 C, three samples | model | met |
| cal_bench, logic against the model | 0 | 0 of 581,290 outputs | one run | RTL in Icarus | met |
| cal_reset, unknown outputs after reset | 0 | 0 | one run | RTL in Icarus | met |
| flow_setup, slow, 1.08 V, 125 C, 5 % derate | >= 0 ns | 0.372 ns | one run | routed logic | met |
| flow_hold, fast, 1.32 V, -40 C, 5 % derate | >= 0 ns | 0.090 ns | one run | routed logic | met |
| flow_routed, violations after detailed routing | 0 | 0 | one run | routed logic | met |

The project's own rows in the same run. "Extracted network" means op-amp 1's network (Rin, C1, Rg, DAC1) from the core's extraction, with the op-amps from their schematics.

| Row | Limit | Result | Corners | Source | Status |
|---|---|---|---|---|---|
| int1_hd3, first integrator at the -3 dBFS swing | <= -74 dBc | -81.0 to -76.4 dBc | all, at -40 and 85 C | extracted network | met |
| int1_sat_margin, every op-amp 1 device | >= 50 mV | 53.6 to 144.8 mV | all, at -40 and 85 C | extracted network | met |
| ugf_opamp2, comparators in both phases | >= 150 MHz | 180 to 309 MHz | all, at -40 and 85 C | extracted network | met |
| cm_output, both op-amps | +/-15 mV | -7.9 to 3.7 mV | all, at -40 and 85 C | extracted network | met |
| flash_threshold_error, behind op-amp 2 | <= 16.7 mV | 5.4 to 13.4 mV | all three | schematic | met |
| swing_y1_*, y1 from vcm in every modulator run | <= 0.28 V | 0.004 to 0.19 V | all three | extracted core | met |
| headroom_y2_*, y2 to either rail | >= 0.15 V | 0.26 to 0.53 V | all three | extracted core | met |
| tst_toggles_*, missed test-unit toggles | 0 | 0 | all three | extracted core | met |
| code_rms_*, over the DC window | <= 1 LSB | 0.47 to 0.74 LSB | all three | extracted core | met |
| ripple_*, DAC1 rail spread from pulse to pulse | <= 0.25 mV | 0.02 to 0.17 mV | all three | extracted core | met |
| timepoints_*, accepted timepoints a cycle | <= 150 | 115 to 136 | all three | extracted core | met |
| pd_input_current, vinp in power-down at +0.5 of full scale, same window | <= 15 uA | 11.1 uA | fast | extracted core | met |
| mux_rotation, wrong unit bits | 0 | 0 of 2,048 checks | all three | schematic | met |
| dac_delay, falling clk to the latest DAC bit | <= 1.5 ns | 0.52 to 1.26 ns | all three | schematic | met |
| wake_release_int2 / int1 | 16 / 17 edges | 16 / 17 | all three | schematic | met |
| model_cpu, one model run | <= 300 s | 85 to 134 s | all three, three samples | model | met |
| est_noise, random input at -12 dBFS | <= 0.1 % | 0.031 % | typical | model | met |
| est_tone10k, 10 kHz tone | <= 0.1 % | 0.018 % | typical | model | met |
| est_edge, 1.99 MHz tone | <= 0.1 % | 0.061 % | typical | model | met |
| est_idle, no input | <= 0.1 % | 0.079 % | typical | model | met |
| est_pd_window, power-down in a window | <= 0.1 % | 0.020 % | typical | model | met |
| est_pd_chop, power-down in a chop period | <= 0.1 % | 0.019 % | typical | model | met |
| est_drift, RC drifting 1 % over the run | <= 0.1 % | 0.024 % | typical | model | met |
| model_cases_cpu, the seven cases | <= 900 s | 307 s | typical | model | met |
| loop_sqnr, no calibration, test bit toggling | >= 64 dB | 67.2 to 70.5 dB | all three | model | met |
| loop_rc_sweep, least SQNR over RC scales 0.8 to 1.35 | >= 60 dB | 66.7 to 67.0 dB | all three | model | met |
| cal_checked, outputs compared | 581,290 | 581,290 | one run | RTL in Icarus | met |

The planted faults bias_startup_never_fires (startup_bias), ladder_switch_left_on (pd_current), cmfb_sense_caps_missing (pm_cmfb), dac2_units_halved (loop_sqnr, on the model with the block parameters that the halved DAC2 units give), cal_threshold_shifted (cal_bench) and, in the core's configuration, dac1_xn_via_missing (LVS) are caught. cmfb_sense_reversed is a listed miss: the swapped feeds take the common-mode loop's gain away altogether, so its testbench refuses the run rather than reading a failing margin.

The core is 232 x 524 um with no DRC error and an LVS match. Its crossed-corner runs and the bin-2 tone at ss, 1.08 V, 85 C (58.3 dB, HD3 -74.6 dBc) are in the datasheet, section Crossed corners, made by the same testbenches through `signoff sim benches/crossed.toml` (`make crossed` runs them all); the op-amp 2, common-mode, int1, threshold and start-up rows there were run again on 2026-12-21 with op-amp 2's own cell, the others on 2026-12-20 and 2026-12-21 before it.

### CPU time

The whole CI run above took 388 CPU-minutes (`/usr/bin/time` around `.ci/run`, with nothing else running on the machine) and 64 minutes of wall time on 8 cores. A clean-clone `.ci/run` of commit ff5d822, measured the same way, took 376 CPU-minutes (22,328 s user and 261 s system) and 62.5 minutes, exit 0, with every figure of the table the same except the CPU times. That misses both the budget of 200 CPU-minutes and the 45 minutes on 8 cores, so on a 2-core machine CI would need more than three hours. The miss is listed in `signoff/pending`.

Most of the rise over the CI run of commit 5affec5 (245 CPU-minutes, 40 minutes) is the machine. The dc_p05 deck of commit e988de7, run on this machine beside the current one, took 6.42 CPU-s a cycle against 4.3 to 5.0 there. The current deck took 6.59 CPU-s a cycle with 2.6 % more timepoints, which the larger comparator latch pairs add. The three model runs at the slow corner's hot end are new in the run of 52e72f9.

The fifteen modulator runs with a cost line take about 210 of those CPU-minutes, at 6.46 to 7.84 CPU-s a cycle in the run of ff5d822, the tone 2,408 CPU-s for 307 cycles. Every modulator deck records ngspice's own CPU time after its analysis (ngspice's analysis times are wall-clock times). About 89 % of the analysis goes into loading the devices, most of it into the PSP model of the modulator's 965 transistors (ngspice's own counters and a perf profile of a copy of the dc_0 deck). The decks run at a reltol of 3e-4 with KLU and gear integration; the DC, wake-up and power-down decks take trtol 10, and the tone decks keep the default of 7, because trtol 10 cost their SNDR about 4 dB. A reltol of 1e-3 would take about 0.74 of the iterations but stopped with "timestep too small" at every corner. The DC means take their 32 cycles of settling from the power-down release, so the DC decks run 98 cycles instead of 115.

The loop model's cycle loop runs in C (model/loop_kernel.c), which gives the Python loop's doubles (tests/test_loop_kernel.py). In the run of ff5d822 a `model` run took 85 to 134 CPU-s, of which the loop and the calibration took 23 to 36 CPU-s (0.71 to 1.08 CPU-us a cycle, against 3.6 to 4.3 for the Python loop in the run of 52e72f9), and the seven estimate cases took 307 CPU-s with their block decks. The OpenROAD flow of the calibration logic took about 31 CPU-minutes on two threads.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and scipy, a C compiler (gcc, for the loop model's cycle loop), and `signoff`, the project's sign-off tool. `signoff run` judges every row of the specification at its corners and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the one list of what is not met yet.

Two commands do all the set-up on a fresh machine and run the work:

```
bash .ci/run        # installs the Python packages, then runs `make test`
make tone           # transistor tone run at typical, spectrum in doc/plots/tone_spectrum.png
```

`make test` is the test command. It netlists every cell from its xschem source, draws and extracts the core (`make layout`), runs the unit tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`. `make crossed` runs the block testbenches at the crossed corners of the datasheet, and `make flash` the long flash sweep. `make cal` runs the logic testbench and the reset test in Icarus, `make cal-cases` makes its case files again from the loop model, `make flow` takes hemdsm_cal through the OpenROAD flow (about 18 minutes), `make rc-sweep` runs the loop model over RC scales of 0.8 to 1.35, `make model-length` the estimate against the correlation length (about 16 CPU-minutes), and `make offsets` the comparator offsets over thirty mismatch samples (about 40 CPU-minutes).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | SPICE levels above the cells (core, int2, flash, hemdsm) |
| layout/ | Magic script of the core, GDS finishing, finger merging and the layout picture |
| benches/ | ngspice testbenches and the code measurements |
| signoff/ | configuration, the copy of the locked limits, pending |
| model/ | Python loop model, the calibration in fixed point, the block decks of its parameters, the model testbenches |
| rtl/, tb/ | calibration logic hemdsm_cal and its Icarus testbenches |
| flow/ | OpenROAD flow configuration, constraints and the script that runs it |
| doc/ | datasheet, loop coefficients, design review, design notes, plots and their scripts |
| tests/ | unit tests, test cases and planted faults |
