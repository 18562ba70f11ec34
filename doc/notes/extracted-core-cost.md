# The extracted core's cost in every bench

**Seen.** The first drawn core, simulated extracted, made the core bench take 1,139 CPU seconds at tt against 433 s on the schematic, the power bench 180 s against 61 s and the stability bench 1,457 s against 383 s (`signoff sim` runs at tt). Its netlist held 2,136 MOSFETs and 12,196 circuit equations against the schematic's 1,020 instances and 6,569 equations. The plan had counted on about 5% more for the extracted core, and on a whole run of about 190 CPU minutes.

**Cause.** Every finger is a device of its own in the extracted netlist, every unused or row-end unit cell carried a tied-off gate (312 dummy MOSFETs), and Magic's coupling capacitors add fill to the matrix. The default sparse solver suffers most from the fill: its factor time rose fivefold in the core bench. Beyond that, the core is most of the macro's devices, so every whole-circuit bench pays for its parasitics.

**Fix.** Four rounds, each measured before the next.

1. The plan's levers: the model's transistor sweep went into the sweep bench, each corner's sweep holds 4.6 time constants of its own loop, cmsweep became a 1 ms ramp on the OTA's fixture (0.3 CPU minutes a run of four instead of 13), and the benches that take no operating point moved to KLU, which carries the extracted core at about the schematic's cost on the default solver (power bench at tt: 68 s extracted with KLU, 61 s schematic without). The shorter hold saved only 6% of the sweep's iterations, because most of them fall in the microseconds after each code edge.
2. The layout: the tree's finger counts were cut and the core redrawn with exactly the netlist's fingers and no dummy MOSFETs (1,124 MOSFETs, 7,136 equations), which brought the core bench to 619 s and the stability bench to 713 s.
3. The solver: KLU's failures on this netlist came from behavioural sources that read a node (see the note on KLU and the operating point). With every pin on a plain source or bridge, the stability bench took 335 s at ss_cold against 680 s, and the test-mode bench 280 s at tt against 909 s, both with the same readings. The sweep runs in Gear, which saved 11% of its iterations.
4. The whole-circuit benches' own analyses: one DC solution a case in the stability bench, the default truncation tolerance in the test-mode bench, one DC solution in the noise bench and a reset before the first analysis of every bench, with every reading held to a stated tolerance (see the fourth round below).

After the third round, the full CI run of commit 2dd354f took 368.2 CPU minutes, 57 minutes on eight cores, against the plan's 200. The sweep took 151 of them, the linearity bench 105 and the core bench 39. With the fixture levers and the fourth round, the full CI run of commit 74dd7fb took 165.7 CPU minutes, 31 minutes on eight cores: the sweep 77.3, the core bench 26.6, the stability bench 12.2 and the linearity bench 11.4.

Levers tried at tt on the extracted core and not taken:

| lever | saving | why not taken |
|---|---|---|
| device bypass | 25% in the core bench, 7% in the power bench, none in the linearity bench | too small in the benches that cost most |
| maximum step of 1 us instead of 0.5 us | 19% of the sweep's iterations, 9% of the linearity bench's | RE read 16 uV high in the sweep, and the linearity bench's interpolation check moved from 0.008 to 0.011 LSB. Measured again on the sweep into the 5 Mohm cell alone, it saved 5% of the iterations and moved RE by 56 uV at tt and 33 uV at ss_hot (see the note on the load row from the OTA's fixture) |
| both cells in one sweep, switched within each code | 38% of the sweep's iterations | the 6 kohm readings were 0.25 mV to 0.33 mV off, because the load step had not settled in the hold |
| voltage injection alone in the stability bench | 55% of its time | the phase margin read up to 1 degree high at ss_cold (dummy electrode, code 128) and 0.3 degrees in the binding case |
| codes in Gray order in the core bench | 15% of its iterations | large steps of the OTA at the higher bits, which would need longer holds to keep vdac clean |

What was left was structural. The load row now comes from the OTA on its fixture instead of a second whole-circuit sweep, and the linearity bench's loop offsets from the same fixture, with the string's taps from a short run of the core (see the notes on the load row from the OTA's fixture and on the composite INL). At tt the sweep bench took 820 CPU seconds instead of 1,977, and the 30 samples of the linearity bench 10.8 CPU minutes instead of 104.7.

## Fourth round

With the load row and the linearity bench on the OTA's fixture, the run comes to about 198 CPU minutes, so about 18 more had to come from the core, stability, test-mode, settle, noise and start-up benches, which took 99.7 of the 368.2. A lever was taken only where every reading of its bench stayed within a stated tolerance of the bench at commit 64e6f9d, at tt and at ss_hot, or where its form is exact for the figure:

| reading | tolerance |
|---|---|
| a voltage, and the core bench's DNL and vdac at every code | 0.005 LSB (about 25 uV at 1.62 V) |
| phase margin | 0.1 degree |
| unity-gain frequency | 1% |
| settling and start-up time | 0.05 us |
| noise density | 0.5% |

Every run below simulates the OTA and the core extracted, one bench and corner a run, with `signoff sim` unless it says otherwise. Other work on the machine changed the CPU time of the same run by up to a factor of two over the day (the core bench at tt took 824 s in one run and 411 s in another two hours later), so each comparison below ran its two sides at the same time, and where the Newton iterations can be compared they are given too.

The levers taken:

| bench | lever | CPU s at tt | CPU s at ss_hot | largest change of a reading |
|---|---|---|---|---|
| stability | both injections of the Tian probe from one S-parameter analysis, so one DC solution a case instead of two, and no reset between cases (see the note on loop gain from one operating point) | 237 to 104 | 224 to 113 | none in the six digits printed |
| testmode | trtol back to its default of 7 (`set xtrtol=7`), where XSPICE had cut it to 1 for the whole circuit because of the bench's bridges and sequencer | 180 to 114 (17,352 to 10,729 iterations) | 159 to 95 (15,272 to 8,955) | 1 uV in tp and RE, the last digit printed, and 0.0002 LSB in match_max_lsb |
| noise | the regulation check on the noise analysis's own operating point (`keepopinfo`), instead of a separate `op` and a reset | 80 to 53 | 53 to 35 | none (vn_1k_nv and every device's share) |
| all six | a reset before the first analysis (see the note on a reset before the first analysis) | core 411 to 329, testmode 106 to 90, settle 108 to 91 | core 349 to 289, testmode 90 to 76, settle 96 to 81 | none, with the same iterations |

The first three rows compare commit 64e6f9d with commit 08be90b, the last commit 08be90b with commit ec32543. At ss_cold and ff_hot, in `signoff sim` runs at commit ec32543, the changed stability, test-mode and noise benches gave the figures of the CI run of commit 2dd354f: phase margin 64.8 and 66.9 degrees, tp against RE 0.024 and 0.009 LSB, tp's transfer error 0.029 and 0.084 LSB, and 113 and 149 nV/rtHz. The plot decks for the loop gain, the electrode sweep, the step and the noise density follow the benches.

The levers tried and not taken, each measured at tt, where it was refused or found too small:

| bench | lever | cost against the bench as it was | largest change of a reading | why not |
|---|---|---|---|---|
| core, first 64 codes | Gear | 16,695 iterations against 14,251 | vdac 0.017 LSB, DNL 0.019 LSB | outside the tolerance, and more iterations |
| core, first 64 codes | trtol 140 instead of 70 | 10,438 iterations | vdac 0.025 LSB, DNL 0.031 LSB | outside the tolerance |
| core, first 64 codes | trtol 80 | 13,581 iterations | vdac 0.011 LSB, DNL 0.013 LSB | outside the tolerance |
| core, first 64 codes | maximum step 2 us instead of 1 us | 13,957 iterations | vdac 0.017 LSB at code 0 | outside the tolerance |
| core, first 64 codes | trtol 35, a tighter setting as a check | 16,451 iterations | vdac 0.008 LSB | the bench's own spread, see below |
| settle | maximum step 400 ns instead of 200 ns | 8,230 iterations against 10,061 | one edge's settling 0.055 us, slew 4.9% | outside the tolerance |
| settle | device bypass | 9,967 iterations against 10,061 | 0.027 us, slew 0.1% | inside the tolerance, but too little to carry |
| testmode | device bypass | 11,187 iterations against 10,729, 96 s against 102 s | tp 36 uV at one code | outside the tolerance |
| testmode | maximum step 2 us instead of 1 us | 10,357 iterations against 10,729 | tp 38 uV at code 0, transfer error 0.0051 LSB | outside the tolerance |
| stability, two AC analyses | the current injection's analysis without its reset | 12 s against 16 s a case | none | the `ac` analysis solves its DC point again anyway, so only the reset was saved, and the S-parameter analysis replaced it |
| stability | no first Newton attempt (`noopiter`), straight to gmin stepping | 9,867 iterations against 10,776 | none | exact only where Newton from the junction guess fails, as it did in all 18 analyses at tt and ss_hot, and not checked at ss_cold and ff_hot, for 8% of the iterations |
| stability | 1 kHz to 10 MHz instead of 10 Hz to 100 MHz, on the same frequency points | 81 points against 141, about 0.6 s of a case's 11 s | none | about 5%, and the plot decks would sweep another range |

The core rows are direct ngspice runs of the core bench's deck at commit 64e6f9d, cut to its first 64 codes, and the test-mode and settle rows direct runs of their decks at commit ec32543. CPU time is given only where both sides ran at the same time.

The core bench's readings move by 0.01 to 0.025 LSB with any setting that moves its time points, and by 0.008 LSB with a tighter one. That is the size of the bench's own tolerances: with reltol 1e-4, Newton stops within 1e-4 of vdac, which is 0.003 LSB at code 0 and 0.028 LSB at code 255 at tt. No solver lever can be held to 0.005 LSB there, so the core bench keeps its settings, and only the reset, which leaves every time point where it was, was taken.

The six benches side by side at commits 64e6f9d and ec32543 (CPU seconds):

| bench | tt, before | tt, after | ss_hot, before | ss_hot, after |
|---|---|---|---|---|
| core (`signoff/dac.toml`) | 432 | 348 | 416 | 377 |
| stability | 227 | 85 | 283 | 121 |
| testmode | 181 | 97 | 192 | 113 |
| settle | 111 | 91 | 117 | 99 |
| noise | 83 | 35 | 71 | 30 |
| startup | 30 | 26 | 30 | 29 |
| total | 1,064 | 681 | 1,108 | 769 |

Scaled bench by bench from the four corners of the CI run of commit 2dd354f, with the mean of the two corners' ratios, the six benches come to about 66.7 CPU minutes instead of 99.7 (core 33.0, stability 8.9, testmode 10.4, settle 8.7, noise 3.0, startup 2.7), about 33 minutes less. In the full CI run of commit 74dd7fb they took 64.7 (core 26.6, stability 12.2, testmode 9.7, settle 9.7, noise 3.2, startup 3.3).
