# The load row from the OTA on its fixture

The sweep bench reads the load row, RE's move from the 5 Mohm to the 6 kohm cell, from the OTA on its fixture instead of a second whole-circuit sweep. The fixture is the drawn OTA (extracted) with the bias block and the test mux as schematics, in the bench's cell, and vdac comes from an ideal tap through a resistor equal to the string's Thevenin resistance at mid-scale plus the corner's worst tree path (27.6 kohm at tt). The tap steps through VDD (29 + k)/313 at the same instants as the code pins of the whole-circuit deck: code 0 from the 10 us supply ramp until 100 us, then each code held 4.6 time constants of the corner's loop with 2 ns edges. RE is read 50 ns before each code's end, first into the 5 Mohm cell and then into the 6 kohm cell. The fixture takes the sweep deck's `.option` line and maximum step, so the two decks always run the same solver.

The whole-circuit sweep (the extracted core and OTA, with the code buffer, bias block and test mux as schematics) now runs into the 5 Mohm cell only. It gives DNL, INL, the transfer error and the model's error as before.

| file in the run folder | columns | written by |
|---|---|---|
| sweep.txt | code, re, vdd | the whole circuit into the 5 Mohm cell |
| shift.txt | code, re, vdd, re_6k | the fixture into both cells |
| model/sweep.txt | code, re, vdd | the model, from the sweep deck's own text |

shift_max_mv, shift_worst_code and shift_worst_signed_mv are re_6k - re of shift.txt. The bench fails if any of these files lacks a code or holds a line that does not read as numbers, and the fixture runs before the whole circuit, so a broken fixture fails within a few minutes.

## Why the fixture is exact for this figure

The load row is the loop's gain error under the load current. vdac and inn are gates, and the tree carries no current that the cell could change, so vdac sits at the same voltage in both cells and the core takes no part in the difference. What sets the shift is the OTA, its bias and the test mux's feedback switch, and the fixture holds the same devices as the whole circuit, with the OTA extracted in both.

The absolute RE of the fixture is not the whole circuit's. At tt the two agree within 10 uV away from the multiples of 16, but at ff_hot the whole circuit's RE sits 0.12 to 0.41 mV below the fixture's (0.31 mV at the median code), because the string's taps and the tree's leakage at 125 C put vdac below VDD (29 + k)/313. That offset is the same in both cells, so it drops out of the shift.

## Fixture against the whole circuit

The old form of the bench swept both cells on the whole circuit. Its runs are compared here with the fixture, code by code, as re_6k - re in mV.

| code | tt, whole circuit | tt, fixture | difference (uV) | ff_hot, whole circuit | ff_hot, fixture | difference (uV) |
|---|---|---|---|---|---|---|
| 0 | 0.0895 | 0.0895 | 0 | 0.2434 | 0.2434 | 0 |
| 16 | 0.0663 | 0.0597 | -7 | 0.1888 | 0.1792 | -10 |
| 32 | 0.0737 | 0.0549 | -19 | 0.1592 | 0.1441 | -15 |
| 48 | 0.0560 | 0.0505 | -5 | 0.0888 | 0.0919 | +3 |
| 64 | 0.0192 | 0.0369 | +18 | 0.0421 | 0.0668 | +25 |
| 80 | 0.0168 | 0.0252 | +8 | 0.0465 | 0.0559 | +9 |
| 96 | -0.0033 | 0.0192 | +23 | 0.0177 | 0.0436 | +26 |
| 112 | 0.0004 | 0.0120 | +12 | 0.0133 | 0.0266 | +13 |
| 128 | -0.0628 | 0.0012 | +64 | -0.0595 | 0.0012 | +61 |
| 144 | -0.0217 | -0.0096 | +12 | -0.0440 | -0.0290 | +15 |
| 160 | -0.0500 | -0.0160 | +34 | -0.0900 | -0.0560 | +34 |
| 176 | -0.0370 | -0.0200 | +17 | -0.0930 | -0.0750 | +18 |
| 192 | -0.0850 | -0.0220 | +63 | -0.1620 | -0.0880 | +74 |
| 208 | -0.0270 | -0.0270 | 0 | -0.1190 | -0.0970 | +22 |
| 224 | -0.0200 | -0.0570 | -37 | -0.1390 | -0.1010 | +38 |
| 240 | -0.0590 | -0.0740 | -15 | -0.1110 | -0.0980 | +13 |
| 255 | -0.0830 | -0.0800 | +3 | -0.0950 | -0.0950 | 0 |

Both forms find their worst code at code 0, with the same value at both corners (0.0895 mV at tt, 0.2434 mV at ff_hot). The largest difference is +64 uV at code 128 at tt and +74 uV at code 192 at ff_hot. Away from the multiples of 16 the two agree within 9 uV at tt (code 182) and 8 uV at ff_hot (code 206). The codes beyond 20 uV are 96, 128, 160, 192 and 224 at tt, and 64, 96, 128, 160, 192, 208 and 224 at ff_hot. At ss_hot, with its 11 us hold, every code agrees within 15 uV (code 128).

### At the major carries

Every code beyond 20 uV is a carry into bit 4 or higher, where the tree switches several levels at once and its charge kicks vdac. The fixture has no tree and so no kick. To see which reading is right, the whole circuit was stepped from code 127 to 128 and from 191 to 192, each code held 60 us, into both cells with the sweep deck's solver, and RE was read at the sweep's own instant and at the end of the 60 us.

| corner, step | 5 Mohm cell, left at the sweep's instant | 6 kohm cell, left at the sweep's instant | whole-circuit shift after 60 us | fixture shift |
|---|---|---|---|---|
| tt, 127 to 128 | 71 uV | 8 uV | -0.3 uV | +1.2 uV |
| tt, 191 to 192 | 58 uV | 1 uV | -28 uV | -22 uV |
| ff_hot, 127 to 128 | 67 uV | 7 uV | -0.7 uV | +1.2 uV |
| ff_hot, 191 to 192 | 71 uV | 5 uV | -95 uV | -88 uV |

At the end of the hold the loop has not recovered from the kick in the 5 Mohm cell, while into the 6 kohm cell it is almost done, so the whole circuit's shift at a carry is mostly the unsettled remainder in the lighter cell. Held 60 us, the whole circuit agrees with the fixture within 7 uV, as it does at the other codes. The fixture therefore reads the load shift itself, and the old form's spikes at the carries were settling, not load regulation. The remainder in the 5 Mohm cell is the 0.01 LSB at the major carries that the sweep's DNL already shows.

## Maximum step of 1 us

**Seen.** With the whole-circuit sweep at a maximum step of 1 us instead of 0.5 us, RE into the 5 Mohm cell read up to 56 uV (0.0097 LSB) low at tt (code 180) and up to 33 uV (0.0064 LSB) high at ss_hot (code 192), against 0.005 LSB allowed for a setting that saves time. The figures moved as below, and it saved only 5% of the sweep's iterations at tt (70,579 against 66,901) and 9% of its time points.

| figure | tt, 0.5 us | tt, 1 us | ss_hot, 0.5 us | ss_hot, 1 us |
|---|---|---|---|---|
| dnl_max_lsb (code) | 0.0132 (129) | 0.0257 (129) | 0.0024 (129) | 0.0106 (192) |
| transfer_error_max_lsb (code) | 0.0172 (32) | 0.0200 (32) | 0.1185 (130) | 0.1216 (134) |
| model_error_max_mv (code) | 0.1008 (128) | 0.1309 (128) | 0.3122 (130) | 0.3317 (130) |

At ff_hot, outside the rule's two corners, the largest move was 66 uV (0.0104 LSB) at code 240.

**Cause.** The loop rings after each code edge. On the fixture at tt, stepped from code 180 to 181 with every other setting of the sweep, RE 8.15 us after the edge sat 0.1 uV from its final value with a 0.1 us maximum step, 5 uV with 0.5 us and 57 uV with 1 us. The loop had settled, but Gear with 1 us steps had not followed the ringing. Over all 256 codes the fixture's shift moved up to 52 uV at 1 us against a 0.1 us run, and 10 uV at 0.5 us.

**Fix.** The sweep keeps its 0.5 us maximum step, and the fixture takes it from the sweep deck. With it, the new form reproduces the old form's RE into the 5 Mohm cell at every code at tt, and every figure of the bench is unchanged.

## CPU

CPU is the `Total elapsed time` of `rusage all`, one ngspice thread, with Newton iterations in parentheses. The machine was shared with other runs, and the same deck's seconds varied by up to a factor of 1.9 between runs (the fixture at tt took 80.8 s and 43.3 s for the same 40,234 iterations), so the iterations are the figure to compare.

| deck | tt | ff_hot | ss_hot |
|---|---|---|---|
| old form, whole circuit into both cells, 0.5 us | 2,061 s (137,567) | 2,083 s (133,850) | 1,974 s (131,601) |
| fixture into both cells, 0.5 us | 80.8 s and 43.3 s (40,234) | 82.9 s (39,741) | 44.3 s (44,447) |
| whole circuit into the 5 Mohm cell, 1 us (not taken) | 981 s (66,901) | 851 s (64,551) | 676 s (62,024) |
| whole circuit into the 5 Mohm cell, 0.5 us (as committed) | 757 s (70,579) | | |

A whole bench at tt, with the block runs for the model's fit, took 1,977 CPU seconds in the old form and 820 in the form as committed, by the bench's own CPU line. The bench now costs about half of the old form's, because the whole circuit takes 70,579 iterations instead of 137,567 and a fixture iteration costs about a tenth of a whole-circuit one (1.1 ms against 10.7 ms in that run).

## Runs

Every run is `signoff sim signoff/jerstat.toml sweep --samples 0` with the corners below. The OTA and the DAC core are extracted, and the code buffer, the bias block and the test mux are schematics.

| run | corners | commit |
|---|---|---|
| old form, both cells on the whole circuit at 0.5 us | tt and ff_hot, ss_hot | eb7e1ce |
| fixture, with the whole circuit at 1 us | tt and ff_hot (`-j 2`), ss_hot | 4092bb3 |
| fixture, with the whole circuit at 0.5 us | tt | 30b0cc2 |

The 60 us carry steps and the fixture's step runs at 0.1 us, 0.25 us and 1 us were single decks built from these benches' text on the corner's netlist of the run at commit 4092bb3.
