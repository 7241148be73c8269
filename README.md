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

RESULTS_TABLE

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
