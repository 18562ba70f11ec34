# Loop gain from one operating point

**Seen.** The stability bench spent nearly all of its time on DC solutions. Each of its nine cases ran two AC analyses, one for each injection of the Tian probe, and each analysis started from a reset, which reloads the netlist (about 4 s), and solved its operating point by gmin stepping (about 8 s at tt). The AC sweep itself took about 1.4 s. The bench took 237 to 430 CPU seconds at tt, as the machine's load varied. When both injections were moved into one S-parameter analysis, ngspice stopped with a segmentation fault in `meas sp`.

**Cause.** An `ac` analysis solves its operating point again from the junction guess every time, so the second injection cannot reuse the first one's, with or without a reset. The crash comes from `meas`, which reads the scale of an sp plot as real numbers, while `sp` writes its frequency as a complex vector, as `ac` does.

**Fix.** Both injections now come from one `sp` analysis with two ports at the break:

| port | from | to | role |
|---|---|---|---|
| 1 (vprobe) | inn | fb | in series with the loop, the voltage injection |
| 2 (vinject) | inn | ground, through 1 F | the current injection |

A port keeps its 50 ohm reference at DC too, so port 2 reaches inn through a 1 F capacitor. It only adds to Z22, which the loop gain does not use. With port 1 driven and port 2 open, the voltage injection gives Tv = (Z11 - Z21) / Z21. With port 1 shorted and port 2 driven, the current injection gives Ti = Z12 / (Z11 - Z12). Tian's loop gain (Tv Ti - 1) / (Tv + Ti + 2) follows as before. The wiring test checks these formulas against the return ratio of a small amplifier loop, whose impedance matrix is not symmetric, so an exchanged index is seen.

Before `meas`, a real copy of the frequency (`hertz`) is made the scale. The regulation check reads the operating point that the analysis itself keeps (`keepopinfo`), so it checks exactly the state that the loop gain came from.

The cases also run without a reset between them. The DC solver starts every case from its junction guess, whatever the case before left, so instead each case sets every element that another case changes (the test pin, the solution and pad resistors, and the cell's 5 Mohm or 6 kohm). The wiring test checks that each of them is set back to its netlist value.

In `signoff sim` runs of the stability bench at commits 64e6f9d (two AC analyses) and 08be90b (one S-parameter analysis, no reset between cases), run side by side, OTA and core extracted, the nine phase margins and unity-gain frequencies came out the same to the six digits printed, at tt and at ss_hot, and every case met the regulation check. The bench took 104 CPU seconds at tt against 237 s, and 113 s at ss_hot against 224 s. Of that, dropping the resets between cases saved 12 s at tt and 5 s at ss_hot (runs not side by side). The loop-gain and electrode plot decks use the same probe and formulas, and keep a reset before each case.
