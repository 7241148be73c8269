Design notes
============

Each failure met while designing is kept here with its symptom, its cause and its fix.

Op-amp
------

First-stage gain stuck near 23
   The kit's nmos gm/gds is only 25 to 40 at any length, and the pmos loads pulled the stage gain down further. A small cross-coupled pmos pair across the first-stage outputs now raises its gain.

Common-mode loop unstable at about -4 deg
   The CMFB mirror node had its pole near 7 MHz because of large, long loads. Shorter loads with a 4x mirror ratio moved it out, and loads at L = 0.5 um then gave 49 to 56 deg at every corner.

Common-mode bench read 52 to 81 deg while the loop had 42
   The first bench drove the vcm pin and assumed that the CMFB pair answered vcm - cms, but its reference side steered no current. The reference side is now split over both first-stage outputs, and the bench breaks the loop at a series resistor in the sense line by Tian's method.

Output common mode 87 to 153 mV high after the reference side was split
   The loads carried about 20 % less than the first-stage current. The diode ratio was raised, and the output common mode is now within 11 mV of vcm.

Noise and DC gain lost to the common-mode fix
   Halving the load length raised the load flicker noise about fourfold and cost gain, so op-amp 1 alone is 18 nV/rtHz averaged over the band at slow and 85 C against a budget of 14, and its DC gain is 48.7 dB there against 50. The whole first integrator and DAC still meet the input noise row (69 uV against 80).

Second operating state with both outputs near 0.35 V
   With the summing nodes tied to the outputs (reset switches closed), the first CMFB had a stable low state. The split reference pair pulls both first-stage outputs down directly in that state, and every start-up after power-down now comes up at 0.59 to 0.61 V.

Noise ten times too high at 1 kHz
   A trial bench left the op-amp inputs floating, so gate-current noise appeared as voltage. The noise bench drives the inputs from a source.

Common-mode feedback tail out of saturation
   At slow and fast the CMFB tail (M13) sat 0.13 to 0.18 V above ground against a vdsat of up to 0.20 V, because the pair's Vgs and the degeneration drop took the rest. The bias diode now runs at half the current density, the pair is wider, the degeneration is smaller, and the tail carries eight times the reference current, split three quarters to the sense device and an eighth to each reference device. M13 now sits 73 to 144 mV above vdsat at the five corner points.

Common-mode margin 40 to 45 deg with a wider pair and no degeneration
   The first widening raised the common-mode loop gain and put the wide sense device's gate capacitance on the sense node. The unequal tail split above raises the pcm pole, and pm_cmfb is 52.6 to 59.9 deg in place.

DC gain down 3.5 dB with an equal tail split
   The reference devices' output conductance loads dp. Each now takes an eighth of the tail.

Loop bench found a false crossing at 1.13 MHz
   The Rg resonator closes through both integrators, so op-amp 2's loop gain dips to -12 dB at the resonance and the first-crossing rule stopped there. ac1 and ac2 damp the other integrator, and the sweeps start at 100 kHz, above the integrator's own rise through 0 dB near 20 kHz.

First-integrator HD3 at -68.8 dBc at slow, -40 C
   The output stage ran out of current on the -3 dBFS swing of y1. A smaller Miller capacitor or a wider output pmos alone changed nothing. Doubling the output current gained about 8 dB. At full scale the output pmos then kept only 24 mV of margin at slow and 85 C, so it was widened to 512 um, which dropped the UGF to 148 MHz, and 17 um Miller capacitors restored it. The op-amp now draws 957 uA at typical against the plan's 0.6 mA.

Output common mode +19 mV at fast, 85 C after the output stage grew
   M14 was narrowed to 13 um, which brings every corner within 8 mV of vcm.

Power-down current up from 2.3 to 4.1 uA at fast
   The larger output devices leak more in power-down. The row is still met, with less than 1 uA of margin.

Planted common-mode fault gave no figure
   With the CMFB gate feeds swapped, the common-mode loop in the cmfb testbench has no gain at all (-114 dB at 10 kHz), because the loop-break source then ties the swapped gates together. The margin measurement refuses such a run, and signoff does not count a refused run as a catch. That fault stays in as a listed miss, and a second one, the bypass capacitors across the sense resistors left out, drops pm_cmfb to between -0.2 and 10.5 deg at every corner and is caught.

Op-amp 2 loses its loop gain at ff, 1.08 V, 85 C
   At that crossed corner the ac2 testbench found op-amp 2's loop gain below 0 dB at 100 kHz, where its sweep started, so no margin could be taken. Below op-amp 2's dominant pole the integrator's loop gain is about A0 times 2 pi f R C2, because C2 opens the feedback at DC, so it rises through 0 dB between 80 and 134 kHz depending on the corner, not near 20 kHz as the bench assumed. That corner has both the lowest DC gain (51.1 dB) and the smallest RC. The sweep now starts at 500 kHz, and the corner reads 252 MHz and 81 deg.

Op-amp 2 UGF 138 MHz at slow, -40 C behind the flash isolation
   The 200 ohm and 1.5 pF at each flash input, which the end thresholds need, lowered op-amp 2's UGF from 166 to 138 MHz. The output pole sits near the UGF, set by the heavy load against the 0.66 pF at the output pmos gate, and the 165 ohm nulling resistor put its zero in the GHz range. A smaller Miller capacitor lowered that pole further and cost common-mode margin (13 um plates: 159 MHz but 43.6 deg at fast, -40 C). Op-amp 2 is now its own cell with a 2.7 kohm nulling resistor (ten squares), which gives 180 MHz at slow, -40 C and raises pm_opamp2 to 86 deg there. Op-amp 1 keeps its drawn cell.

Common-mode loop of op-amp 1 peaks near 2.5 MHz at ff, 1.32 V, 85 C with slow passives
   The loop gain rises to 54 dB with its phase climbing through 180 deg, which the measurement refuses. The cmfb testbench leaves the Rg resonator closed through both integrators, so the peak may belong to the bench rather than to the circuit. Not diagnosed yet.

DAC driver and wake sequencer
-----------------------------

rst2 fell right after power-down release
   The counter masters were cleared by a NOR on pd, so a transparent slave carried a one that appeared when pd fell. The masters are now set through a NAND on pdb, so every storage node agrees with a count of zero on release.

Release count read 24 at the slow corner
   Bit 3 missed its toggle because its master flipped within the single time step that carried the ripple clock edge (trapezoidal integration, 0.5 ns step). Every flop storage node now carries a 1 fF wire load, and the count is right at 0.25 ns and 1 ns steps.

Power-down current of the DAC driver 1.44 uA at the fast corner
   The nodes before the clock gate still toggle with clk running. Those devices are now minimum size with 0.5 fF local loads, which gives 0.92 uA.

Power-down current 5.01 uA at the fast corner, with a test bit that kept toggling
   The gated clock stops low, so the tst latch stays transparent in power-down and passed the bench's toggling test bit to the test unit driver, its wire and the multiplexer: 2.6 uA of the 5.01 uA, found by rerunning the deck with tst held. A longer comparator tail, the first guess, raised the static current of the whole modulator (3.4 uA with 16/0.3 um tails against 1.7 uA with 8/0.13 um). A NAND of tst and pdb, with an inverter, now feeds the tst latch, so the test unit holds a zero in power-down whatever the calibration logic does. The CI run of commit 7365864 reads 2.29 uA.

Multiplexer bench counted stray zeros
   In ngspice's control language ``>`` and ``<`` inside ``let`` are file redirections, so the comparisons wrote files and left counts at zero without an error. The bench uses ``gt`` and ``lt`` and counts right answers against a fixed total, so a failed expression reads as wrong.

Units at the edges of a select slot read wrong
   sel changed mid-cycle and the multiplexer follows sel at once. In the bench sel now changes 0.6 ns before a falling edge.

Flash quantizer
---------------

Latch kept its previous state at 5 mV of overdrive
   The StrongARM outputs drove the top nmos of each NAND, whose gate capacitance depends on q, so the two sides were loaded unequally. The outputs now drive the bottom nmos, and a 1 mV decision takes 0.8 ns at the slow corner.

End thresholds off by up to 73 mV
   At the rising edge the shared source node falls about 0.8 V and kicks the bare taps by up to 240 mV, while y2 behind op-amp 2 kicks far less, and the high pair compares y2 directly with its tap. A plain 0.2 pF tap capacitor overshot the other way. Each odd tap now has an isolation rsil and 0.17 pF, so that it kicks like y2, and the worst threshold error is 9 mV at typical and 6 mV at slow. The taps therefore settle in about 3 ns rather than the 0.5 ns of the block budget, and are within 2 mV before the next sample.

Offset above its budget at the end thresholds
   At an end threshold one pair is nearly cut off, so half the input gm remains and the latch mismatch counts double. Thirty mismatch draws give about 13.5 mV sigma (6.6 mV in the middle, 16 mV at the ends) against a budget of 8 mV. The calibration does not correct comparator offsets, but the loop shapes them like quantization noise.

End thresholds 60 to 110 mV off behind op-amp 2
   The flash had been matched to a 200 ohm and 1.5 pF model of op-amp 2, but op-amp 2 kicked 136 mV at the rising edge against 97 mV at the taps. Each side of y2 now enters the flash through 200 ohm of rsil with 1.5 pF to vss, so y2 and the taps kick alike. A 300 ohm and 1 pF network, or half the capacitance with the taps rescaled, left the ends more than 30 mV off, and smaller tap capacitors alone changed nothing, so the match is narrow. The 1.5 pF costs op-amp 2 about 28 MHz of UGF at slow (138 against 166 MHz).

Comparator offsets cost about 2 dB of corrected SNDR at ss, 1.08 V, 85 C
   With the test bit filtered, the first mismatch sample at the slow corner's hot end still read 64.07 dB. Its fifteen thresholds spread 14.7 mV rms about a straight line through them, and the same loop with ideal thresholds read 2.3 dB more, while the line alone (a quantizer gain) cost nothing. Mismatch switched off device group by device group in the model's threshold deck, over five to twelve samples at that corner, put about 11 mV of the spread in the cross-coupled latch pairs (2 um by 0.13 um) and about 5 mV in the input pairs, and under 2 mV in the reset, tail and SR latch devices. The latch pairs are now 4 um by 0.26 um. ``make offsets`` (thirty samples, 2026-12-22) reads 6.7 mV rms at typical against 9.5 mV before, and 7.2 mV at ss, 1.08 V, 85 C. The flash testbench at slow decides in 1.08 ns against 1.34 ns before, with the worst threshold error at 5.7 mV against 8.7 mV and 224 uW against 203 uW. The model testbench at the hot end then read 65.56, 64.98 and 65.80 dB (attempt 2).

End thresholds follow y2's common mode
   At an end threshold only the high-gate devices conduct, so one side of y2 is compared with one tap directly, and the threshold moves about 2 mV for each mV of y2's common mode. The threshold bench now measures it behind op-amp 2's own common mode, and the worst end threshold reads 16.4 mV at slow against the 16.7 mV row. Part of that margin comes from the drop of the separate reference path, which compresses the ladder by 1.6 to 1.8 %.

Threshold measurement refused a comparator that dithered
   Near its threshold q14 flipped three times within 4 mV. The measurement takes the first flip and requires the record to end flipped.

Whole modulator
---------------

Tone run stopped with "timestep too small" at 1.33 us
   The first runs used KLU to save CPU time, and KLU met singular matrices at the summing nodes and the ladder. The modulator decks now use the default sparse solver with gear integration and a reltol of 2e-3.

Modulator runs stopped with "timestep too small" at vcm or vrefp
   Runs at every corner stopped at reproducible times between 33 ns and 1.6 us, and the kit's rppd model warned of internal voltages above 1e10 V just before, so the Newton solution had blown up. The decks had loosened reltol to 2e-3, abstol to 1e-10 and vntol to 10 uV to save time. With reltol at 1e-3 and abstol and vntol at their defaults, every failing case that was rerun completes. Two changes made on the way stay: each op-amp feeds its CMFB reference gates through its own 10 kohm rppd, so that the first-stage swing does not kick the shared vcm line, and the decks keep rshunt and a 0.5 ns step limit. KLU, trapezoidal integration, a larger itl4, maxord=2, gmin and pivrel were tried, and none cured every case.

Stops at "vcm" kept coming back at single corners
   After the decks moved their test-bit change, three of 14 runs at a reltol of 1e-3 stopped with "timestep too small" at vcm (dc_p05 at fast and slow, dc_m05 at fast), none at the same place as before. The dc_m05 run at fast stopped at 0.126 us, so a copy of its deck cut to 0.14 us reproduced the stop in one minute. Saving every node showed the stop 0.2 ns after a gated clock edge, with the comparators resolving, the wake-up counter's clock rising and the middle nodes of the output NAND stacks kicked to -0.1 V, and the kit's r3_cmc resistor model warning of internal voltages above its vmax while Newton failed. ngspice names the first node in its own order that fails the convergence test, and vcm is the first node of these decks that no source pins, so the name most likely says only that the whole solution moved. The same cut deck ran through with the vcm decoupling capacitor removed, with a 0.25 ns step limit, with trapezoidal integration, without rshunt, and at a reltol of 3e-4, so the stop needs a rare coincidence rather than a fault of the circuit. The decks now run at a reltol of 3e-4 and an abstol of 0.1 pA, which cost about 40 % more timepoints (136 a cycle against 98); of the 19 runs of the next round one stopped (dc_0 at slow, at 1.25 us), and the CI run of commit 7365864 stopped there too, at the same instant, and nowhere else. The cause is not found yet.

Tone record at 51 dB with a flat in-band floor
   The first tone run in CI gave 51.4 dB. The spectrum was shaped above 2 MHz but flat at about -60 dB a bin below it, which is the mark of an error entering at the first integrator. A run at a reltol of 3e-4 gave 51.6 dB, so integration error is not the cause. The bench changed tst 0.4 ns after the rising edge, which is where the tst latch in the DAC driver closes (its clock follows clk by about 0.5 ns), so the test unit took the new bit in some cycles and not in others, and its DAC1 pulse wandered by half a period. The tone deck now changes tst 3 ns after the rising edge. The corrected run gives 57.3 dB. That is still short of 60 dB, so the floor has a second cause, which is not found yet.

Tone figure set by the analysis, not by the circuit
   The 57.3 dB record kept a flat in-band floor whose cause could not be found in the circuit, and a behavioural simulation of the loop equations in Loop coefficients, section Derivation (ideal blocks, the same 256-cycle record from cycle 50; a scratch script, not kept, until the Python model exists) read 48.8 dB through the same analysis, below the transistors. The analysis used a rectangular window. The shaped quantization noise near fs/2 is not periodic in a 256-cycle record, and the sidelobes of a rectangular window fall only 6 dB an octave, so that noise leaked into the eight band bins and set a floor that moved by 15 dB with the start cycle or the tone amplitude. The earlier reading of the floor as an error entering at the first integrator was wrong. The analysis now uses a periodic Hann window, takes the tone from bins 2 to 4, and counts the noise under them at the mean of the other in-band bins.

   With the Hann window alone, the behavioural loop still read 61.0 dB or less in 5 % of 256-cycle records taken from a long steady run (median 68.6 dB, against 73.6 dB on a 4,096-cycle record), and the low records all carried a large bin 0 and bin 1. Removing the plain mean of the record leaves a DC term of about one code step over 256 from the noise at the record's ends, and the window spreads that DC into bin 1. The analysis now removes the window-weighted mean, which empties the DC bin of the windowed record; the behavioural loop then reads 65.7 dB at 5 %, 70.8 dB at the median. Even so a 256-cycle figure of the ideal loop spreads over about 8 dB from record to record, and comparator threshold errors of 0.27 LSB, about the kickback error of the flash at typical, lower its median by up to 6 dB in the same behavioural loop, so the tone row has less margin than the long-record figure suggests. Two transistor tone runs at typical (signoff sim, 2026-12-20), whose decks differ only by the gate that holds the test bit low in power-down, read 68.4 and 59.1 dB with the Hann window and a plain mean, and 71.3 and 63.2 dB with the weighted mean; the first also read 57.3 dB with the rectangular window.

Solver options tried for CPU time
   Copies of the dc_0 deck at the slow corner were run with trtol=20, with trtol=20 and KLU, with trtol=10 and KLU, and with KLU alone. Both runs at trtol=20 stopped with "timestep too small" at 190.1 ns, while the wake-up counter's bit 2 and bit 3 flops flipped in one step (qb2 from 1.12 to 0.22 V, the slave of bit 3 following), so a larger truncation allowance lets the step run into that ripple edge. trtol=10 with KLU completed with 10 % fewer timepoints, but its codes differ from the reference run in 105 of 115 cycles (the same mean, the 7/8 alternation shifted), so it was not taken. KLU alone gave the same 15,939 timepoints and the same codes in 580 CPU-s against 771 for the default solver (the two ran on a loaded machine, so the ratio is rough). The modulator decks then used KLU and kept the default trtol. Every change to a run moves its code sequence, so a changed sequence with the same means was no reason to refuse trtol=10, which the decks now use (see below).

Power-down bench read 2.2 mA after the deck gained a second pd edge
   The fixture declared a default time for the second pd edge after the deck's own .param line, and ngspice keeps the last definition, so pd never rose again. Every deck now sets that time itself.

y2 peaks at 0.32 V from vcm at typical
   The first run that saved y2 showed its common mode kicked by -66 mV on average just after the rising edge (the comparators' input pairs) and by +50 mV after the falling edge (the DAC and ELD update), settled to within 1 mV before the next sample. The peak excursion of y2 is therefore set by common-mode kicks that the samples do not see. y2 is judged by its room to either rail instead of by a swing from vcm.

Separate reference paths made no measurable change to DAC1's rail
   The ladder, DAC2 and the ELD DAC now take their reference through a second path behind rppd bars with their own decoupling, and DAC1 takes it straight from the pins. Runs before and after followed different code sequences, and the spread of DAC1's rail averaged over each pulse stayed at 0.15 to 0.18 mV rms. Most of it comes from DAC1's own switching behind its rail switch inside the core (about 180 ohm), not from the pins, and the charge of the ELD kicks passes through the shared 10 ohm source whatever RC sits on chip.

DAC1's rail spread 0.25 to 0.30 mV at fast
   Every cycle the units that switch draw their charge through the resistance behind DAC1's rail, about 345 ohm across both rail switches at typical, and in the dc_m05 run at fast each cycle's rail average followed the code step with a correlation of -0.99. A deck with the rail switch, the sixteen units driven from ideal sources, the 10 ohm source and the pin capacitors read 0.38 mV with the old switch, 0.18 mV with twice its width and 0.12 mV with three times, and 0.42 mV with 2 pF more from vrp1 to vrn1, because the mean over a pulse is the switched charge times the resistance whatever the capacitance. The rail switches are now three times wider (60 um pmos, 30 um nmos; about 114 ohm at typical), and the Metal3 reference rails of the unit row are 1.2 um wide instead of 0.4 um, which would have added about 30 ohm a rail that the capacitance-only extraction does not show. The spread is now 0.11 to 0.16 mV at fast and in the tone. What is left, about 170 uV a code step against 51 uV from DAC1 alone in the small deck, most likely reaches the rail through the pins' 10 ohm from the ELD DAC and DAC2; that was not checked.

Modulator runs cost 40 % more on the extracted core
   Magic extracts every finger as its own device, so the first drawn core had 330 MOS instances against 123 in its schematic, with 1,609 wiring capacitors, and a dc_p05 run cost 6.8 CPU-s a cycle against 4.9 on the schematic core. The new op-amp's 64-finger output devices would have raised the count to 490. The simulated netlist now merges parallel fingers into one instance with m set to the finger count (123 MOS), which gives the same ac1 and noise figures to every printed digit. A merge into one device of the summed width read 12 % high, because the kit passes ng to the model as its finger count.

CI at 326 CPU-minutes
   The CI run of commit d80aeb8 took 326 CPU-minutes and 48 minutes on 8 cores (``/usr/bin/time`` around ``.ci/run``). The eighteen modulator runs alone took 268 minutes of ngspice analysis time at 6.7 to 9.0 s a cycle, and that analysis time is a wall-clock figure (next note).

ngspice's analysis time runs by the wall clock
   A dc_0 run that shared eight cores with eleven other processes printed 1,083 s of transient analysis time, while ``/usr/bin/time`` gave 675 CPU-s for the whole run. A small deck pinned to one core beside a busy loop printed 4.46 s of analysis against 1.49 CPU-s. So the per-cycle seconds of earlier CI runs were wall-clock seconds on an oversubscribed machine, and the reading that running eight copies at once costs 40 % more CPU was wrong: four and eight copies of one 19-cycle deck on eight cores each took 79 to 94 CPU-s, against 94 for one alone. Each modulator deck now writes ngspice's own CPU time from /proc after the analysis (benches/cputime.py), and the cost line prints both.

A reltol of 1e-3 stops at every corner again
   To save CPU time the decks were tried at a reltol of 1e-3 with trtol 10, which takes 0.74 of the Newton iterations of the reltol 3e-4 decks on a 38-cycle copy at slow. Of 14 runs that ended, 8 stopped with "timestep too small" at vcm, at every corner, both in the power-up (32 to 126 ns) and in steady conversion (0.67 to 2.05 us). Saving every node of the dc_m05 run at fast, which stopped at 94.4 ns, showed that the last accepted step carried the wake-up counter's clock ck0 from 0.08 to 0.92 V, and its slave node from 0.02 to 0.55 V, in one step of 63 ps. The charge on nodes of a few fF stays below the truncation tolerance's absolute term (chgtol), so a looser reltol lets the step run across a logic edge, and Newton must then find a latch's new state in one step. Copies with trapezoidal integration, trtol 20, gmin 1e-10, chgtol 1e-15 or 1e-16, a 2e-3 reltol, smooth tanh clock edges, plain capacitors in place of cap_cmim or the floating wiring nets tied down stopped as well, and a tighter chgtol cost more iterations than it saved. The decks keep a reltol of 3e-4 and take trtol 10, which completed all 16 modulator runs of the next round at every corner with 112 to 122 timepoints a cycle, against 127 to 135 before (the test bit also moved into the busy stretch after the rising edge).

Tone SNDR 4 dB lower at trtol 10
   The same round read 62.4 dB in the tone run against 65.7 dB in CI, and a second pair of runs on the same commit with op-amp 2's new cell read 62.5 dB at trtol 10 and 66.7 dB at the default of 7. The DC means of that round matched the earlier CI run within 0.02 LSB, so the larger truncation allowance acts as in-band error that a mean averages out and a spectrum does not. The tone decks keep the default trtol; the DC, wake-up and power-down decks take trtol 10.

Power-down current read before it settled
   The pd bench read 3.60 uA at fast from a window 0.2 to 1.2 us after pd rose, while the supply current was still rising for about 0.75 us as the leakage of the stopped nodes settled. The deck now runs 2.4 us, its 64-cycle window starts 1.015 us after pd, and benches/codes.py refuses a window that starts less than 1 us after pd; it reads 4.01 uA.

Layout
------

Bent rppd extracted as a shorted 206 um device
   Magic's snake generator for rppd draws a device that extracts with R1 shorted to itself. Rg is drawn as five series bars of 299.2 um a side, and the schematic carries the same five bars.

cap_cmim drawn smaller than asked
   The generator clamps w and l to 30 um. The script passes lmax and wmax of 75 um, which the rules allow.

Minimum-area and spacing errors at small devices
   Strips wired only in Metal2 left Metal1 below its minimum area, and the gate link's line-end extension broke M1.b. The Metal1 strips are longer, and the link is drawn as an exact rectangle. Contacts that ran to the diffusion edge at tap ends broke Cnt.c and Cnt.g2 and are now inset, with the well extended for NW.e.

Latch-up errors at the reset switches
   The reset transmission gates had no taps within 20 um. They have their own ptap and ntap strips.

pd shorted to vss, y1p shorted to y1n
   The pd Metal1 line crossed a Metal1 vss return, which moved to Metal3. The outn Metal5 jog crossed a C1 tab that the clearance list lacked, and later held with its y range reversed. The tabs are now recorded with the right range.

Capacitor plates unmatched in LVS
   The via stacks lacked via4. They are stacked from Metal4 through TopMetal1.

Subcells offset in the GDS
   getcell places a cell by its bounding box. Each cell is placed at its own box corner, only core.gds is written, and KLayout splits it into the op-amp and network views.

Closed-loop UGF of 403 MHz on the flat core
   C1 feeds the input signal through to the output, so op-amp 1's gain measured on the whole extracted core read far too high. The core is drawn as op-amp and network cells, so the ac1 bench breaks op-amp 1's loop on the two extractions.

Op-amp 1 UGF 149 MHz at slow on its extraction
   About 55 fF of wiring on dp and dn, against the 5 fF of the schematic's estimate, cost 2.9 MHz, and the wiring of gp, gn and the outputs cost another 3.5 MHz. Moving and spacing tracks gained about 1 MHz.

Loop model and its parameters
-----------------------------

Every operating point of the parameter deck took 1.3 s
   Each lone ``op`` after an ``alter`` of a unit bit started from zero and needed dynamic gmin stepping. The sixteen unit flips and the input steps are now the points of one DC sweep of an index source, so each point starts from the last one, and the deck takes 12 s instead of 34 s.

A DAC1 unit read 23 % high at the slow corner
   The unit flips were measured against a 10 mV input step through the closed reset switch of C1, whose transimpedance at ss, 1.08 V, -40 C is several times higher and no longer linear over the flip's swing. The input steps now carry one LSB, as much current as a flip, and each flip is read on its own side of the sweep.

Op-amp 1's gain came back above one at 1.3 GHz
   With C1 shorted by its reset switch, the switch feeds the output through to the summing node, so the ratio of y1 to the input pair is not the op-amp's gain there. The AC point is taken with the reset open and the resonator resistor as the DC path, and the sweep stops at 1 GHz, where the Miller capacitor's feed-forward takes over.

End thresholds at their 48 mV search limit
   One comparator behind a stiff source, or behind the whole 200 ohm and 1.5 pF of the flash isolation, moved the end thresholds by about 100 mV, because the flash matches the kick of its fifteen signal gates on one node to the kick of each isolated tap. Behind a fifteenth of the isolation (3 kohm and 100 fF) each probe gets the same charge a farad, and the end thresholds sit about 25 mV inside the ladder's. The thresholds bench on the whole flash reads 5 to 13 mV there, so the model's end thresholds are still off by up to about 20 mV.

Every DC agreement failed in CI
   In the post of a deck testbench, $SIGNOFF_HEADER names a header.spice in the run folder that signoff does not write, so the first parameter deck stopped on a missing include. The corner lines are taken from the deck that signoff ran, up to its include of the netlist, and the tool's behaviour is listed in ``signoff/pending``.

Model run stopped at the fast corner, third mismatch sample
   The op-amp 2 parameter deck refused y2 sitting 0.21 V apart, against its own limit of 0.2 V. Op-amp 2's offset times the bench DC path's gain of about 21 gives that much at a mismatch sample. The limit is 0.4 V, which keeps each output 0.2 V from its common mode.

Planted DAC2 fault crashed the parameter deck instead of moving a figure
   The y1 offset that balances the odd DAC2 unit was set for the nominal unit, so halved units drove y2 0.59 V apart and the deck stopped. The offset is now refined from the deck's own unit sweep, and the fault reads 53.5 dB on loop_sqnr.

Corrected tone near 63 dB with exact factors
   DAC2 and the ELD DAC follow the ideal code, so in the band the loop makes DAC1 divided by (1 + k2 sT) follow the input, and the unit mismatch stays in y high-passed by k2 sT / (1 + k2 sT), only about 12.5 dB below it over the band. The same leak sets the estimate's floor near 0.05 %. The factor part of y and of the correlator's code part is low-passed by a shift-add filter.

Corrected SNDR 63.55 dB at ss, 1.08 V, 85 C
   The model testbench at the slow corner's hot end (``signoff sim signoff/hemdsm.toml model --corner slow --at temp=85 --samples 3``, 2026-12-22) read 63.55, 64.18 and 64.48 dB against 64. The corrected output carried the test bit unfiltered. DAC2 and the ELD DAC follow the code alone, so the test bit's in-band content (the sidelobes of the held PRBS around 4 MHz) stays in y high-passed like a unit error. On the second sample's blocks with equal units and no noise, a 2^20-cycle tone read 67.5 dB with the test bit toggling, 64.9 dB with the chopped test bit in y unfiltered and 66.2 dB with it low-passed. The test bit now passes the same filter as the factor part, which the logic and its case files follow. The same run then read 64.26, 65.04 and 65.40 dB.

Comparator threshold past the end of its search
   The successive approximation spanned +/-47.6 mV, and its range check compared the last guess with a bound that no guess can reach, so a threshold beyond the range came back as 47.6 mV. Comparator 12 of the first sample at ss, 1.08 V, 85 C lies at -50.7 mV. The search spans +/-95 mV in eight steps and refuses a threshold whose every decision went the same way. With it the run above read 64.07, 65.04 and 65.50 dB.

Op-amp 1's gain table cost 1 us a cycle
   Interpolation and clamping inside the cycle loop. The table is a 4001-point grid read at its nearest point.

Last factor of the second rotation never written
   The runner waited 256 cycles after the last window, less than the 960-cycle latency of the serial divider. It waits 1024 cycles and refuses a run whose last factor is missing.

Power-down cases placed late
   The two pd synchroniser flops reset high, so the estimator starts 98 cycles after reset. The cases count that offset in.

Block model and pin reference disagreed on y after the test bit entered the filter
   Once the test bit went through the factor part's low pass, the block model and the pin reference differed in y from the first active cycle. The reset stage drives tst low, so the pin reference's filter takes a test bit of -1 (-2^14 at the filter's scale) on the clock before the first active cycle and sits at -2^13, while the block model's filter started from zero. The block model's filter now starts at -2^13, and the logic bench compares every output again.

Model estimate cases at 1,047 CPU-s in CI
   The seven estimate cases took 842 to 877 CPU-s on the development machine and 1,047 CPU-s in a CI run, against their 900. The cycle loop ran in Python at 3.6 to 4.3 CPU-us a cycle. It now runs in C (model/loop_kernel.c, built by make without fused multiply-add), which gives the Python loop's doubles: tests/test_loop_kernel.py holds the two to the same codes, trace and state, with resets and op-amp 1's gain against swing. The cases took 292 CPU-s with their block decks at typical.

Calibration logic
-----------------

6,642 cells against 5,000
   A parallel divider, a generic multiplier and sign-extended sums of sixteen terms. The divider is bit-serial (17 passes of 55 cycles through one full adder), the factor sum works on offset-binary code bits, and the reference product is a radix-4 digit product, for 4,647 cells.

y off by 2 whenever a unit was under test
   In Icarus Verilog 13, ``$countones`` of a masked vector inside ``always_comb`` gave 14 instead of 12 after a warning on constant selects. The count is a function on a continuous assignment.

Setup slack of -2.3 ns at the slow corner
   The factor sum, the reference product and the 53-bit accumulator sat in one cycle. A second pipeline stage and a balanced adder tree, with the unit under test handled in parallel, gave +0.58 ns before the flow.

29 of 30 factor writes in the loop case
   The case ended 64 cycles after the last window, before the longer divider had written. Cases now run D_DIV + 64 cycles past it.

Calibration logic flow
----------------------

OpenSTA refused the synthesised netlist
   STA-0171 at ``output signed [19:0] y``, because OpenSTA's Verilog reader has no ``signed``. A synthesis hook (``flow/unsigned_ports.tcl``) clears the signed flag on the wires after elaboration.

Setup slack of -5.4 ns before placement
   The first RTL summed the sixteen terms of y as a serial chain and put the code part, the product and the 53-bit accumulator in one cycle (20.6 ns). The balanced sum and the second pipeline stage of the logic fixed it.

Hold on tst could not be repaired
   The SDC required tst by 0.4 T, which left no room for hold buffers on the path from hold_log2 to tst. The output window is now the modulator's tst latch window: tst and sel arrive by T/2 - 0.5 ns and no earlier than 1.5 ns after the edge.

Detailed routing took 14 minutes
   One layer adjustment of 0.3 left 92 mm of wire on Metal2, where the pin access also lands, and 2,075 violations after the first iteration. Adjustments of 0.6, 0.4, 0.2 and 0.2 on Metal2 to Metal5 give 1,240 violations after it, 8 minutes of routing and none at the end. Fillers placed before routing made no difference.

Hold 26 ps short on sel[15] after extraction
   A hold repair margin of 0.1 ns. The flow aims at 0.2 ns, for +0.18 ns of hold slack and +0.31 ns of setup slack.
