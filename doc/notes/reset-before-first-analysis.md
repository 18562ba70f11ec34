# A reset before the first analysis

**Seen.** In direct ngspice runs at tt of the noise bench's deck at commit 64e6f9d and of a one-analysis form of it (OTA and core extracted), the noise analysis took 48 to 55 CPU seconds when it was the first analysis after ngspice had read the deck, and 26 s when the same analysis, with the same 1,431 Newton iterations, came after an `op` and a `reset`. Nearly all of the difference was the sparse solver's factor time (29 to 32 s against 15 s). On KLU the effect is smaller but still there: the core bench's deck, cut to its first 64 codes, took 110 s as it stood and 92 s with a `reset` before the transient, run side by side, with bit-identical vdac at every code and the same 14,251 iterations. There the device load time fell from 68 s to 53 s, and KLU's factor time stayed at 24 s.

**Cause.** Not found. The reset rebuilds the same circuit from the same deck, and the runs below give the same results and iteration counts with and without it. What can differ is where the devices and the matrix elements lie in memory: the first circuit is built while the parser's own data is still being allocated around it, the rebuilt one after that data is gone. We have not shown this.

**Fix.** Every whole-circuit bench (core, stability, testmode, settle, noise and startup) and the plot decks that run one long analysis (step, noise density) reset once at the start of the control block. The reset itself costs 3 to 4 s. In `signoff sim` runs at commit ec32543 against commit 08be90b, one bench and corner a run with the two run side by side, OTA and core extracted, every reading and every iteration count was the same:

| bench | CPU s at tt, without, with | CPU s at ss_hot, without, with |
|---|---|---|
| core | 411, 329 | 349, 289 |
| stability | 96, 86 | 101, 95 |
| testmode | 106, 90 | 90, 76 |
| settle | 108, 91 | 96, 81 |
| noise | 48, 30 | 34, 22 |
| startup | 26, 25 | 27, 24 |

The core bench wrote the same vdac at every code, bit for bit, at both corners.
