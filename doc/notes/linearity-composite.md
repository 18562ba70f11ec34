# Composite INL from the linearity bench

The linearity bench gives the endpoint-fit INL and both OTA offsets of one mismatch sample from a single 581 us transient of the whole circuit, instead of a 256-code sweep. We read all 256 string taps at 99.95 us, at the end of the code 0 hold, when nothing moves. The tree carries no DC current, so each tap is the voltage that its code will put on vdac. The loop then steps through 38 codes, 13 us each, and RE - vdac is read at the end of each hold. The hold is 7.4 time constants of the loop at its slowest code at tt (91 kHz into the 5 Mohm cell), so a 16-code step settles to 0.01 LSB. The composite transfer is

    RE(k) = tap(k) + offset(k)

where offset(k) is interpolated linearly in tap voltage between the 32 grid codes (0, 8 + 16 n, 255, and every 4th code over 44 to 76 and 200 to 236). The other six codes (32, 54, 66, 192, 210, 226) are only compared with that interpolation, and the worst miss is printed as interp_error_max_lsb. The INL uses the same endpoint fit as the sweep's extractor.

| figure | meaning |
|---|---|
| inl_max_lsb | endpoint-fit INL of the composite, worst code |
| vos_low_mv, vos_high_mv | RE - vdac at codes 0 and 255, signed |
| offset_step_mv | vos_high_mv - vos_low_mv |
| offset_grid_step_max_mv | largest offset change between two neighbouring grid codes, with its lower code |
| interp_error_max_lsb | worst of the six check codes against the interpolation |
| tap_vdac_max_uv | largest difference between a loop code's vdac and its tap, a sign that the tree carried current or a code was missed |

The extractor fails if a loop code's vdac lies more than 0.5 LSB from its own tap, because the loop then did not select that code.

## Two things to know about the deck

With the default trapezoidal rule, the string and tree nodes rang from one time point to the next, and vdac at code 40 sat 70 uV (0.012 LSB) from its tap at the end of the hold. RE, filtered by the loop, did not ring, so RE - vdac carried the whole error. The deck uses Gear integration, which brings every vdac within 3 uV of its tap and costs about 20% more time points.

ngspice rounds a measure to 7 significant digits, which is 1 uV at the top of the range. The deck therefore measures each tap as its difference from VDD (29 + k)/313 and each offset in mV, and writes the sums at full precision.

## Runs

The runs below are of the schematic at tt, made with `signoff sim` on the first form of the deck, with 36 codes held 10 us each and the Miller capacitors at 8.7 pF. They have not been repeated since the capacitors grew and the hold went to 13 us. CPU is the `Total elapsed time` of `rusage all` with one ngspice thread, which `time` confirmed within 2% for the nominal run.

| run | CPU | inl_max_lsb (code) | vos_low_mv | vos_high_mv | offset_step_mv | interp_error_max_lsb |
|---|---|---|---|---|---|---|
| nominal (`--samples 0`) | 58 s | 0.0066 (168) | -0.074 | -0.011 | 0.064 | 0.0008 |
| sample 1 (`--samples 3`) | 60 s | 0.2371 (166) | -1.510 | -2.194 | -0.684 | 0.0006 |
| sample 2 | 50 s | 0.3058 (149) | 1.374 | 2.443 | 1.069 | 0.0013 |
| sample 3 | 49 s | 0.2718 (181) | -2.782 | 0.806 | 3.588 | 0.0023 |

In every run, the largest offset change between neighbouring grid codes was between codes 184 and 200.

## Against the full loop

With `--at full_seed1=N` (or `make linearity-check SEEDS=N`), the run whose seed is N continues after code 255 through every code from 255 down to 0, 10 us each, and writes full.txt. The extractor's `--full` option prints, for each code, the composite INL, the full-loop INL and their difference.

| run | CPU | composite INL | full-loop INL | largest INL difference |
|---|---|---|---|---|
| nominal, `--samples 0 --at full_seed1=1` | 425 s | 0.0066 (168) | 0.0055 (63) | 0.0072 at 159 |
| sample 3, `make linearity-check SEEDS=3` | 388 s | 0.2718 (181) | 0.2743 (181) | 0.0211 at 194 |

At the grid codes themselves the two loops differ by up to 0.006 LSB (nominal) and 0.010 LSB (sample 3). This is what is left of a 16-code step after 10 us, against a 1-code step. The rest of the difference is the interpolation.

The nominal composite was also compared with the sweep bench at tt (`signoff sim signoff/jerstat.toml sweep --corner tt --samples 0`, 234 s of user time). The transfers agree within 0.016 LSB at every code except the major carries, where the sweep's own 6 us hold leaves up to 0.044 LSB (code 128).

## Check codes in the coarse grid

**Seen.** The deck first checked its interpolation at four codes only, 54, 66, 210 and 226, inside the two dense windows. In sample 3 the offset already moved 0.25 mV between codes 24 and 40 and 0.41 mV between 184 and 200, outside the windows. The interpolation missed by up to -0.021 LSB there (codes 192 to 194) and -0.014 LSB (codes 33 and 34), while interp_error_max_lsb read 0.0023.

**Cause.** With mismatch, the offset moves along the coarse grid too, and the check codes sat where the interpolation is best.

**Fix.** Codes 32 and 192, halfway between coarse grid codes on either side, are checked as well. At nominal, with the OTA extracted and the 13 us hold, the worst check is now code 192 at 0.0077 LSB, most of it the few tens of microvolts by which single readings scatter.

## Record against the full loop

`make linearity-check` reruns the short loop of every sample up to the largest chosen seed, because `signoff sim` cannot run one chosen sample alone, and adds the full 256-code loop for the three samples with the largest offset step between the two regions. It was run once on the 30 samples of a full CI run, with the OTA extracted and every other block a schematic. The three samples' short loops gave the same figures as in the CI run of commit a3bfa37, and each full loop took about 8 CPU minutes.

| sample | offset step | composite INL (code) | full-loop INL (code) | largest INL difference (code) |
|---|---|---|---|---|
| 9 | 3.11 mV | 0.2497 (176) | 0.2527 (176) | 0.0151 (193) |
| 6 | 3.04 mV | 0.5219 (82) | 0.5233 (82) | 0.0110 (33) |
| 4 | -3.00 mV | 0.1688 (39) | 0.1697 (39) | 0.0089 (192) |

The composite finds the same worst code as the full loop and its INL within 0.003 LSB there, and no code differs by more than 0.015 LSB. The largest differences lie next to the coarse grid codes 32 and 192, where the check codes now sit, and sample 9's interp_error_max_lsb (0.0141 at code 192) matches them.
