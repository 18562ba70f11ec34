Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported faults they could show. A second reading of the plan added case 13. Each case below is kept with the fix taken into the design and the bench that covers it. Benches run at the CI corners tt, ss_cold, ss_hot and ff_hot unless a corner is named. A run marked *later* belongs to a part that is not built yet, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_cold (1.62 V, -40 C), codes 37 to 98, a standard-Vt p-pair turns off near 0.34 to 0.56 V of common mode while the low-Vt n-pair starts near 0.6 V, so a dead band opens.
     - serious
     - Low-Vt p-pair with its n-well on its sources, simple tails with at most 70 mV across them, at least 100 mV where both pairs conduct.
     - ``cmsweep`` in the OTA's configuration (row ``overlap``, every corner); ``settle`` edge 64-80-64
   * - 2
     - At ss_cold a floating class-AB control of standard-Vt devices stacks two gate drives of about 0.95 V and its bias would sit below vss, leaving the output quiescent current undefined.
     - serious
     - Control and output devices are low-Vt, and the control's gate bias stays at least 0.1 V above vss.
     - ``stability`` and ``power`` at ss_cold; the OTA operating point at codes 0, 128, 255 from the design runs
   * - 3
     - At 1.62 V and 125 C, code 0 into the 6 kohm cell, an nfet sized to sink 150 uA at -40 C gives about 94 uA. RE rises 20 to 35 mV.
     - serious
     - Both output devices sized at the hot, low-supply corner as well as cold; ss_hot is a CI corner.
     - ``sweep`` (row ``load_shift``) at ss_hot; ``sweep`` at ff, 1.62 V, 125 C in ``make crossings``
   * - 4
     - At ff_hot, code 0 into 6 kohm, the sinking device sits in triode, the output stage's gain falls to about 0.3 and a 0-16-0 step takes 17 to 26 us.
     - serious
     - Output devices stay saturated at 150 uA with 0.14 V across them.
     - ``settle`` edges 0-16-0 and 239-255-239 into 6 kohm; ``stability`` prints each case's unity-gain frequency
   * - 5
     - The test-mode match alone cannot see an error shared by tp and RE. A string end resistor two units short moves code 0 by 1.8 LSB while the match stays near 0.1 LSB.
     - serious
     - The transfer row runs at every corner as well as at tt alone, and the test-mode bench also prints tp against VDD (29 + k)/313.
     - ``sweep`` (rows ``transfer`` and ``transfer_tt``); ``testmode`` prints tp against VDD (29 + k)/313 as the project's row ``testmode_transfer``
   * - 6
     - In test mode the tester's 100 Mohm and 30 pF on tp sit inside the loop and cost 7 to 10 degrees, which a bench with tp open never sees.
     - serious
     - The dummy-electrode case runs with the pads open and the tester load on tp, and the OTA-to-dummy switch is at most 10 kohm.
     - ``stability``, dummy cases at codes 0, 128, 255
   * - 7
     - At ff_hot with low R the string falls to about 230 kohm and draws 8.6 uA, and a 0.69 um unit has 4 % mismatch.
     - moderate
     - About 290 kohm at tt, units at least 1.4 um wide.
     - ``core`` prints ``string_current_ua`` from the core's own supply (the extracted core's string cannot be probed in the macro)
   * - 8
     - Pairs in weak inversion give a slew rate of 2 n U_T 2 pi f_u, about 50 mV/us at 90 kHz, not the 60 mV/us assumed.
     - moderate
     - Pairs in moderate inversion (gm/ID at most 18 /V), at least 2 uA in each tail.
     - ``settle`` prints ``slew_max_v_per_us``
   * - 9
     - At ff_hot, code 128, 0.8 mS of output gm into 432 pF puts the output pole at 2.1 times the unity-gain frequency, leaving 3 to 7 degrees of margin.
     - moderate
     - At least 0.9 mS of output gm at 125 C, and the output pole taken by the Miller expression with the output gates' capacitance.
     - ``stability`` at ff_hot
   * - 10
     - Thermal noise grows with temperature and the pairs' flicker noise at 1 kHz is 50 to 130 nV/rtHz, so the 60 nV/rtHz stretch row is missed.
     - moderate (stretch)
     - Budget restated with flicker noise and temperature. The row is expected to be printed as unmet unless the input devices grow several times.
     - ``noise`` prints each block's share
   * - 11
     - Sixteen strobes of +17 wrap 255 to 16, a 239 LSB step in a 20 us slot, and multiples of 17 have equal nibbles, so a swap of select bits i and i+4 passes.
     - moderate
     - A 4-bit count that stops at 15 and codes that differ in every pair of bits (see case 13), tp sampled before each strobe, 50 us after entering test mode.
     - ``seq`` checks every code and the stop at 15, and every swap of two code bits fails it. ``testmode`` samples tp 50 us after entry and before each of 15 strobes, at every corner
   * - 12
     - On two cores, 70 CPU minutes of CI is 35 minutes, over the 30-minute aim.
     - moderate
     - 60 CPU minutes as the budget, faults only on short benches, sweeps warm-started.
     - Replaced by case B1
   * - 13
     - The codes 16 k + bitrev(k) are bit palindromes (b7 = b0, b6 = b1, b5 = b2, b4 = b3). A code bus wired in reverse, or a bridge between code3 and code4, passes every test-mode reading, while in normal use code 1 would select tap 128.
     - serious
     - The low nibble is k where k has even parity and the complement of k where it has odd parity: 0, 30, 45, 51, 75, 85, 102, 120, 135, 153, 170, 180, 204, 210, 225, 255. Every pair of select bits then differs in both directions, and no step exceeds 30 LSB.
     - ``seq`` checks the 16 codes, and the planted reversed bus fails ``seq_bench``. ``testmode`` reads all 16 codes on tp at every corner
   * - 14
     - At ff_hot (1.98 V, 125 C) the low-Vt output PMOS idles with only 0.12 V to 0.14 V of gate drive, so the folded source and PMOS cascode above gate_p sit in triode. The loop gain falls to 28 to 58 dB and RE moves 14.4 mV between the cells.
     - serious
     - Standard-Vt output PMOS (pfet_01v8 1000/0.2) with a low-Vt control PMOS of 40/0.5, and a bias replica of the whole PMOS side. This changes the plan's low-Vt output stage.
     - ``sweep`` (row ``load_shift``), ``stability`` and ``startup`` at ff_hot; ``stability`` and ``power`` at ss_cold for the control's headroom

Case 14 was found in the design runs of the OTA, after the plan was fixed. The second review below went through the change it forced. It checked the class-AB control's headroom at ss_cold (classab_p about 0.20 V above vss) and the cost of routing capacitance on gate_p and gate_n (about 0.2 degree of phase margin per 100 fF), and found no fault there.

Second review
-------------

After the first stage the plan changed in its test codes, its output stage as built (standard-Vt output PMOS, replica bias), its CPU budget, the OTA layout, the model and the planted faults. The revised plan and the built OTA, bias and test mux were reviewed again by a reviewer with no part in the plan, looking for failures at limits, at mode changes and against the budgets. It found sound the class-AB headroom at ss_cold, the routing cost on the output gates, a 30-LSB test step settling inside a 20 us strobe at ss_hot, and the parity test codes (all 28 bit pairs in both orders). A second reader then checked the linearity bench alone against the nominal sweep and found cases B5 to B7.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - CI on two cores at the end of the third stage. Without a DC code sweep the transient benches come to about 300 CPU minutes even after a 2x gain, which is 150 minutes on two cores against a 2-hour limit. A 6 us hold is also short of 0.01 LSB at ss_hot, which needs 7.6 us.
     - serious
     - 240 CPU minutes for the whole run (180 at the end of the second stage). INL and both offsets come from one linearity bench, the load row from the sweep bench, and the transient operating points are shorter. A transient that stays keeps a maximum step and a hold of 4.6 time constants at the slowest corner (11 us at ss_hot). The DC cause was then found in the simulator mode, which no circuit change cures.
     - The CPU table of the full CI run in the README, the pending row ``cpu-budget`` until it is met, and the note on the DC solver
   * - B2
     - The string fault (27 units below tap 0) moves the model's error at code 0 to -1.83 LSB, but a single model bench also carries the transistor sweep, so the fault would rerun four whole-circuit sweeps.
     - moderate
     - Two model benches, ``model_fit`` (block runs, parameters, model sweep and the model's own transfer row) and ``model`` (adds the transistor sweep and the 2 mV agreement).
     - The fault on ``model_fit``'s transfer row. The transistor sweep later moved into the ``sweep`` bench, which runs it once a corner for every row that needs it
   * - B3
     - A reversed code bus in the sequencer. If the normal-mode half of the test-mode bench also runs through the sequencer, RE and tp see the same wrong code and the match stays near zero.
     - moderate
     - The logic fault aims at ``seq_bench``, and the normal-mode half of ``testmode`` drives the code pins from the bench.
     - ``seq`` with the planted reversed bus, ``testmode`` at every corner, whose normal-mode half drives the code pins from the bench
   * - B4
     - The OTA's analog configuration had no locked limits of its own, so its DRC, LVS and follower row could not be signed off.
     - moderate
     - Locked OTA limits (kind analog, the four corners, the follower's phase margin of at least 55 degrees on the OTA alone).
     - ``signoff run signoff/ota.toml`` in CI
   * - B5
     - The linearity bench's one agreement check at tt without mismatch cannot see its own error. There the offset step between the pairs is 40 uV, while over 30 samples the worst step is about 4.6 mV, which alone adds about 0.24 LSB of INL. A composite without the offset term would still agree within 0.05 LSB at nominal.
     - serious
     - Each sample checks itself at four codes off the interpolation grid inside both transitions (54, 66, 210, 226), held to 0.05 LSB over the 30 samples. A sample's offset also moves between the coarse grid codes, so codes 32 and 192 are checked too. Outside CI a make target compares the full loop and the composite for the three samples with the largest offset step.
     - ``linearity`` at tt over 30 samples (row ``interp_error``); ``make linearity-check``, recorded in a note
   * - B6
     - Codes every 4th over 64 to 80, like the settle bench's crossover edge, miss both offset transitions of the nominal sweep (codes 51 to 68 and 207 to 234). Sampled every 16 codes, a 17-code transition leaves up to 0.15 of its step, about 0.06 LSB at a 4.6 mV step.
     - moderate
     - Every 4th code over 44 to 76 and over 200 to 236, fixed in the deck from the nominal sweep.
     - ``linearity`` (row ``interp_error``)
   * - B7
     - A hold of 4.6 time constants settles a 1-LSB step to 0.01 LSB but leaves 0.16 LSB of a 16-code step, always of one sign, a false INL of up to -0.15 LSB. The multiples of 16 are also the tree's major carries.
     - moderate
     - Each sampled code is held about 7.4 time constants, and the coarse grid sits at 8 + 16 n. Since the Miller capacitors grew for the cold low-C crossing, that is 13 us at tt.
     - ``make linearity-check`` against the full loop

Third review: beyond the specification
--------------------------------------

With every row of the specification met, the plan gained three stages: the DAC core drawn, an offset trim with a quieter input stage, and a mode for large electrodes. A reviewer with no part in them read the specification, the revised plan, the built netlists and the measured figures, fitted a two-pole model of the loop to the measured phase margins and crossovers, and ran single-device gm/ID points for the pairs. The cases below belong to the stage that draws the DAC core. The cases of the later stages stay with the plan until those stages are built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C4
     - CPU at the end of the three new stages: about 33 more CPU minutes (10 nF steps, mode changes, mode stability, trim reads, core bench) against about 12.5 of savings, so 253 to 255 against 240.
     - serious
     - The model's duplicate transistor sweep goes into the ``sweep`` bench, each corner's sweep holds 4.6 time constants of its own loop, and cmsweep runs on the OTA's fixture. A CPU table by stage.
     - The README's CPU table. The extracted core turned out to cost far more than the plan's 5%, so the budget is not met and stands in ``signoff/pending`` (see the note on the extracted core's cost)
   * - C6
     - Noise at ss_hot: a 150 kohm string and a 20 kohm tree give 37 nV/rtHz at 125 C, and with the OTA's shares the total would be 65 nV/rtHz at ss_hot.
     - moderate
     - The string and tree are sized at ss_hot: 90 kohm in all and a tree path of at most 15 kohm at tt.
     - ``noise`` at every corner prints the string's and the tree's shares (``vn_string_nv``, ``vn_tree_nv``); ``scripts/tree_path.py`` prints the path at every corner
   * - C7
     - Drawing the unit at w = 1.41 um would have to be redone, because the next stage needs a string under a third of the resistance and gates about four times wider.
     - moderate
     - The string and tree take the next stage's sizes before the array is drawn.
     - ``signoff run signoff/dac.toml`` on the drawn core at its final sizes (DRC, LVS and the row ``core_dnl``)

Fourth review: the run back inside its budget
---------------------------------------------

With the core drawn every row was met, but the whole run took 368.2 CPU minutes against 200, because the extracted core made every whole-circuit transient 1.3 to 2 times as costly. The plan moved the load row and the linearity bench's offsets onto the OTA's fixture and took solver settings only under a stated tolerance. A reviewer with no part in that change read the specification, the revised plan, the built netlists and benches and the measured figures, and read the datasheet's curves against the landed design. The cases below belong to this stage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Linearity in two decks, any sample: ngspice draws each instance's mismatch in netlist order from the sample's seed, so the fixture's OTA is not the OTA that the whole circuit draws in that sample. A check that reran the whole circuit at that seed would compare the composite with a different offset step, and its agreement would prove nothing.
     - serious
     - The two decks are independent draws, as the string and the OTA are in silicon, and the locked INL row says so. ``make linearity-check`` checks the parts apart: the fixture through all 256 of a sample's own taps against the composite for the three samples with the largest offset step, and the composite against the whole circuit's 256-code sweep at nominal.
     - ``make linearity-check``, recorded in the note on the composite INL
   * - D2
     - CPU at the end of the last stage: the expected table reaches 200 only by counting the sweep's 1 us maximum step without saying so, and the trim and the large-electrode mode add about 22, so the run would end near 220.
     - serious
     - Every row of the CPU table names the levers it counts. This stage aims at 180, and the budget stays 200 at the end of every stage.
     - The README's CPU table from the final CI run
   * - D3
     - The budget is measured on one machine and judged on another. A machine 1.5 times slower with 2 cores would need about 140 of today's CPU minutes to fit CI's 120.
     - serious
     - The budget is measured on the machine that runs CI, and the residual risk is stated with the CPU table.
     - The README's CPU table names the run, the machine's cores and its wall time
   * - D5
     - A core bench with vdac loaded by a fixed capacitor would follow neither the pairs' input capacitance across the range nor the loop's recovery from the major carries' kick, which set the 3 us hold.
     - moderate
     - The core bench keeps the OTA follower as vdac's load.
     - ``core`` in the core's configuration, every corner
   * - D6
     - With vdac an ideal source on the fixtures the DC figures are exact, but the loop loses vdac's source impedance, and the check that vdac sits on its tap becomes empty.
     - moderate
     - vdac sits behind a resistor equal to the string's Thevenin resistance at mid-scale plus the corner's worst tree path, and the README labels the figures as the fixture's.
     - The note on the load row's fixture, which compares the fixture's shift with the whole circuit's at tt and ff_hot on every code
   * - D8
     - The datasheet's curves and the README's DNL and INL plot came from the design before the core was resized and drawn, while the text beside them quoted that design's figures and claimed agreement with the CI run.
     - moderate
     - Every curve is redrawn after a change that moves it, and each caption names its run and commit.
     - The datasheet and the README
