# Composite INL from the linearity bench

The linearity bench gives the endpoint-fit INL and both OTA offsets of one mismatch sample from two short decks, instead of a 256-code sweep of the whole circuit. The first deck reads every string tap of the drawn core. The second steps the OTA on its fixture through that sample's own taps and reads the loop's offset. The composite transfer is

    RE(k) = tap(k) + offset(k)

where offset(k) is interpolated linearly in tap voltage between the 32 grid codes (0, 8 + 16 n, 255, and every 4th code over 44 to 76 and 200 to 236). Six more codes (32, 54, 66, 192, 210, 226) are only compared with that interpolation, and the worst miss is printed as interp_error_max_lsb. The INL uses the same endpoint fit as the sweep's extractor.

## The two decks

`jerstat/linearity_bench.py` is a command bench. In each sample it writes and runs both decks through the corner's header and netlist, writes taps.txt and loop.txt into the run folder, and prints the composite's figures. It exits non-zero when a run or a reading fails.

| deck | circuit | stimulus | read |
|---|---|---|---|
| core | the code buffer and the extracted DAC core, vdac unloaded | supply ramp to VDD in 10 us, every code pin and test_en to vss through 1 kohm (code 0), 30 us in all | all 256 taps at 29.95 us |
| fixture | the OTA's fixture: the extracted OTA with the bias block and the test mux as schematics, vdac behind the string's Thevenin resistance at mid-scale plus the worst tree path (27.6 kohm at tt), the 5 Mohm cell | vtap at tap 0, ramped with the supply and held to 100 us, then each of the other 37 codes' taps for 13 us with 2 ns edges, in rising order | vdac and RE - vdac 50 ns before the end of each hold |

The tree carries no DC current, so each tap is the voltage that its code puts on vdac. With code 0 held from power-up the core is quiet long before the reading. In a nominal trial at tt every tap at 19.95 us lay within 0.04 nV of its value at 29.95 us. vdac and the OTA's inputs are gates, so the fixture's offsets are exact at DC, and the source resistance gives the loop the real vdac's pole. The 13 us hold is 7.4 time constants of the loop at its slowest code at tt (91 kHz into the 5 Mohm cell), so a 16-code step settles to 0.01 LSB.

| figure | meaning |
|---|---|
| inl_max_lsb | endpoint-fit INL of the composite, worst code |
| vos_low_mv, vos_high_mv | RE - vdac at codes 0 and 255, signed |
| offset_step_mv | vos_high_mv - vos_low_mv |
| offset_grid_step_max_mv | largest offset change between two neighbouring grid codes, with its lower code |
| interp_error_max_lsb | worst of the six check codes against the interpolation |
| tap_vdac_max_uv | largest difference between a loop code's vdac and its tap |

The extractor fails if a loop code's vdac lies more than 0.5 LSB from its own tap, because the deck then did not drive that code's tap at the instant read. On the fixture tap_vdac_max_uv is only the measure's rounding (about 0.5 uV).

## Mismatch draws

ngspice draws each instance's mismatch in netlist order from the sample's seed, and each deck is a run of its own. The core deck draws the code buffer and the core, and the fixture deck the bias block, the OTA and the test mux. In sample N the fixture's OTA is therefore not the OTA that the whole circuit draws with seed N, and the core's string is not its string either. This is intended. The string's and the OTA's mismatch are independent in silicon too, so each sample is still one possible part. A whole-circuit run at the same seed is another part, though, and cannot check a sample's composite. `make linearity-check` therefore checks the two parts apart (see the record below).

## Two things to know about the decks

With the default trapezoidal rule, the string and tree nodes of the whole circuit rang from one time point to the next, and vdac at code 40 sat 70 uV (0.012 LSB) from its tap at the end of the hold. RE, filtered by the loop, did not ring, so RE - vdac carried the whole error. Both decks use Gear integration. On the new decks the rule still shows: in sample 26 at tt the trapezoidal rule moved the taps by up to 1.9 uV and left the fixture's vdac 14 uV from its tap at code 0, where Gear keeps it within the measure's rounding.

ngspice rounds a measure to 7 significant digits, which is 1 uV at the top of the range. The core deck therefore measures each tap as its difference from VDD (29 + k)/313, the fixture deck measures each offset in mV, and both write the sums at full precision.

## Runs

The runs below are `signoff sim signoff/jerstat.toml linearity --corner tt` at commit ba5fc2a, with the OTA and the DAC core extracted and the code buffer, the bias block and the test mux as schematics, on a machine shared with other runs. CPU is the time that the bench prints for itself and its decks.

| run | CPU a sample | inl_max_lsb (code) | vos_low_mv | vos_high_mv | offset_step_mv | interp_error_max_lsb (code) |
|---|---|---|---|---|---|---|
| nominal (`--samples 0`) | 29.5 s | 0.0070 (88) | -0.1006 | -0.0319 | 0.0687 | 0.0009 (32) |
| 30 samples (`--samples 30 -j 2`), worst | 34.4 s | 0.2520 (167, sample 11) | -4.0167 (sample 10) | 3.2848 (sample 26) | 4.0636 (sample 26) | 0.0237 (192, sample 26) |

Over the 30 samples the offset sigma is 1.80 mV at code 0 and 1.54 mV at code 255 (rows offset_low and offset_high, at most 2.5 mV), and tap_vdac_max_uv is at most 0.53. The largest offset change between neighbouring grid codes, 0.62 mV, lies between codes 184 and 200 (sample 26). The 30 samples took 649.5 CPU seconds (10.8 CPU minutes), 15.5 s to 34.4 s a sample, of which the core deck took 11.4 s and the fixture 10.7 s on average. The single whole-circuit deck that the bench replaces took 104.7 CPU minutes for its 30 samples in the CI run of commit 2dd354f. Because the draws follow each deck's own netlist order, these are not the samples of that run.

## Check codes in the coarse grid

**Seen.** The whole-circuit deck first checked its interpolation at four codes only, 54, 66, 210 and 226, inside the two dense windows. In sample 3 of that deck the offset already moved 0.25 mV between codes 24 and 40 and 0.41 mV between 184 and 200, outside the windows. The interpolation missed by up to -0.021 LSB there (codes 192 to 194) and -0.014 LSB (codes 33 and 34), while interp_error_max_lsb read 0.0023.

**Cause.** With mismatch, the offset moves along the coarse grid too, and the check codes sat where the interpolation is best.

**Fix.** Codes 32 and 192, halfway between coarse grid codes on either side, are checked as well. In the 30 samples above, every sample's worst check code is 32 or 192, and the worst is 0.0237 LSB at code 192 in sample 26, where the offset moved 0.62 mV between 184 and 200.

## Record of `make linearity-check`

`make linearity-check` checks the composite in its two parts. For the three samples with the largest offset step in the last 30-sample run, the fixture steps through all 256 of the sample's own taps, each held 10 us after 100 us at code 0, and the extractor's `--full` option compares RE(k) = tap(k) + offset(k), read at every code, with the composite. `signoff sim` cannot run one sample alone, so every sample up to the largest chosen seed runs again, and the target fails unless each chosen sample's taps.txt and loop.txt are identical to those of the last run. At nominal, where the two decks and the whole circuit draw nothing, the `--sweep` option compares the composite with the whole circuit's 256-code sweep at tt.

It was run once as `make linearity-check LINEARITY_RUN=... SWEEP_TT=...` at commit 391d236, on the 30-sample run above, with the OTA and the core extracted. The whole-circuit sweep was the sweep bench's at tt (`signoff sim signoff/jerstat.toml sweep --corner tt,ff_hot --samples 0 -j 2` at commit eb7e1ce, each code held 8.2 us). The rerun samples drew exactly as before, and the whole target took 444 CPU seconds, of which each full loop took 22 s to 26 s.

| sample | offset step | composite INL (code) | full-loop INL (code) | largest INL difference (code) | largest RE difference at a grid code (code) |
|---|---|---|---|---|---|
| 26 | 4.06 mV | 0.1551 (152) | 0.1562 (182) | 0.0229 (192) | 0.0022 (24) |
| 15 | -3.85 mV | 0.1283 (184) | 0.1287 (184) | 0.0165 (192) | 0.0019 (24) |
| 12 | 3.39 mV | 0.1336 (79) | 0.1358 (79) | 0.0128 (192) | 0.0024 (24) |

The composite's INL is within 0.0022 LSB of the full loop's in each sample. In sample 26 the two worst codes differ, but the composite reads 0.1548 LSB at the full loop's worst code 182, against 0.1562. The largest differences lie next to the coarse grid code 192, where the check code sits, and each sample's interp_error_max_lsb (0.0237, 0.0157 and 0.0138 LSB, all at code 192) matches them. At the grid codes, where the composite does not interpolate, the two loops agree within 0.0024 LSB. What is left there is the 16-code step after 13 us against a 1-code step after 10 us.

| run | composite INL (code) | whole-circuit sweep INL (code) | largest INL difference (code) | largest difference off the major carries |
|---|---|---|---|---|
| nominal | 0.0070 (88) | 0.0162 (128) | -0.0113 (128) | 0.0034 (182) |

At nominal the composite agrees with the whole circuit within 0.0034 LSB at every code except the carries at 128, 160 and 192, where the sweep reads up to 0.011 LSB high. That is what the sweep's 8.2 us hold leaves of the tree's charge kick at a carry (see the note "Core bench read too early after a major carry"). INL is a static figure, and neither of the linearity bench's decks switches the tree, so the composite rightly leaves it out.
