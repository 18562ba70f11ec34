# DC sweeps in ngspice's HSPICE mode

signoff starts ngspice 45 with `set ngbehavior=hsa`. In that mode the DC transfer-curve analysis (`dc`) never starts Newton from the previous point's solution. It runs the whole operating-point procedure at every sweep point, starting from the junction initial guess: Newton with itl1 iterations, then gmin stepping, source stepping or the optran transient, as the options allow. Without the mode, `dc` first tries Newton from the previous point (itl2 iterations) and falls back to that procedure only when Newton fails. Newton from the junction guess fails on this netlist in both modes, so in HSPICE mode every code falls back.

This replaces the cause given in the note "DC code sweep falls back to gmin stepping". The sink and cascode stack does not converge from the junction guess, but from the previous point it converges in a few iterations, with its body effect.

## Evidence

The decks copy the set-up of a signoff run (its `.spiceinit`, model includes and corner parameters). Every log shows "Compatibility modes selected: hs a" for the mode, and "No compatibility mode selected" otherwise. The runs used one thread.

| deck | mode | points | fallbacks | Newton iterations | analysis time |
|---|---|---|---|---|---|
| bias block, `dc` of a source wired to nothing, so every point has the same solution | hsa | 21 | 21 gmin stepping | 3,150 | 0.22 s |
| same | none | 21 | 1 gmin stepping (first point) | 291 | 0.013 s |
| OTA and bias as a follower, `dc` over 256 codes, `optran 0 0 0 0.2u 40u 0` | hsa | 256 | 256 transient operating points | 107,309 | 14.0 s |
| same | none | 256 | 1 transient operating point | 3,417 | 0.31 s |
| same, reltol 1e-4 | none | 256 | 1 | 2,921 | |

In the mode the cost of a point follows itl1 and ignores itl2. With the bias block, itl1 = 200 gives 5,250 iterations (250 a point, 200 of them the failed first Newton), and itl2 = 500 leaves the count at 3,150. Without the mode, itl2 = 500 raises the count to 691, because only the first point spends its itl2 iterations before falling back. The solutions agree between the modes to 1e-11 V on the bias block.

In the source, the file src/spicelib/analysis/dctrcurv.c of a derived ngspice repository (xinpian-tech/ngspice) has exactly this branch: when `newcompat.hs` is set, each point calls `CKTop` with `MODEINITJCT`, and otherwise it calls `NIiter` first. The copies of imr/ngspice that we read (commits 00ff8e1 and dff212c) have no such branch. The installed binary behaves like the branch.

## Other effects of the mode

The mode also selects a MOS model bin by the width of one finger (W/nf) rather than the total width. Of the 46 transistors of the OTA and bias, only xsense_n (W = 11.4 um, nf = 2) changes bin. Its Vth is 0.5022 V in the mode and 0.4991 V without it, and its current 1.131 uA against 1.148 uA. Dropping the mode therefore changes the simulated circuit, not only the solver, and the kit's bins are meant to be chosen per finger.

## Routes tried inside the mode

No change to the circuit can help, because the analysis never tries Newton from the previous point. Two bench methods were tried.

**One `op` a code, started from the previous code.** Before each `op`, every MOSFET's `ic` vector (VDS, VGS, VBS) is set from the node voltages of the previous code, for example `alter @m.xbias.xinput.msky130_fd_pr__nfet_01v8[ic] = ic`. The operating point's first Newton pass then starts from those voltages. `optran 1 0 0 0.2u 40u 0` must be set after the first operating point, because `optran 0 0 0` also skips that first Newton pass. Note that `$&` prints only six digits, so the vector is assigned with `let` rather than as a literal.

| case | result |
|---|---|
| bias block, same point | 3 iterations |
| bias block, ibias 1% higher | 3 iterations |
| follower, codes 1 to 76 | 4 to 12 iterations a code |
| follower, code 77 (input 0.61 V, where the n-pair turns on) | Newton fails, then the transient operating point fails (timestep too small) |

Extrapolating the voltages from the two previous codes hardly changed the counts, and the same deck fails at code 77 without the mode too. A `dc` sweep without the mode needs 3 iterations a point at these codes, so this start is worse than Newton inside `dc`, for a reason we did not find. The method is not usable as it stands, and it was not tried on the whole circuit.

**A transient with a code every second.** With `method=gear` and steps far longer than the loop's time constants, each time point is a DC solution reached by Newton from the one before. Capacitor currents stay below 1e-14 A.

| case | Newton iterations | iterations a code | agreement |
|---|---|---|---|
| follower, 256 codes, 0.5 s edges | 4,522 | 18 | equal, to the seven digits that `meas` prints, to a transient with 20 us a code (30,984 iterations) |
| whole circuit at tt, 8 codes, 1 ms pin edges | 16,200 after the power-up | about 2,000 | 3.5 uV to 5.2 uV below the sweep bench |

On the whole circuit, Newton needs about 20 iterations for each large step, and 228 steps were rejected after the power-up. A code then costs about 12 CPU seconds, against about 0.9 for the sweep bench's transient (225 CPU seconds for the whole bench at tt in the same session). The method is not a cure either.

## Conclusion

The fallback at every point comes from the simulator mode, not from the circuit. A warm-started `dc` sweep needs the mode undone, which would also change the bin of xsense_n, so the code sweeps stay transients. The saving for CI has to come from the other levers of the CPU budget.
