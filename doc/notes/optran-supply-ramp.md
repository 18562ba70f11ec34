# Transient operating points

**Seen.** The benches took their operating points from `optran 0 0 0 0.2u 100u 0`, which first tries the DC solver and then runs a 100 us transient with the supply switched on at once. At ss, 1.62 V, -40 C with low R and C that transient had not finished after 13 minutes, while a plain transient of the same circuit with a 1 ns supply step settled in 23 s. Moving to optran's own supply ramp brought new faults:

- With `optran 0 0 0 0.2u 40u 10u`, the stability bench at tt found crossovers of 14 kHz, 12 kHz and 4.5 kHz at codes 0, 128 and 255 into the 5 Mohm cell, against 130 kHz to 180 kHz before. The ibias node sat at 0.43 V instead of 0.62 V.
- With the bias drawn from a behavioural current and `optran 1 0 0 1u 40u 10u`, a full CI run gave one valid case at ss_hot and at ff_hot and no crossover in the eight others. Only the first analysis of each run had printed "Transient op started", and even that case read 49 kHz and 58 degrees at ss_hot, code 0, where a plain DC solution gave 78 kHz and 75 degrees.
- With a reset before every analysis, a 10 us ramp in 40 us hung for over nine minutes at ss_cold into the 6 kohm cell at code 0, and a 20 us ramp in 60 us hung at ff, 1.98 V, -40 C into the 5 Mohm cell at code 0.

One case of each hard kind, in design runs of the stability deck with the OTA extracted and a bias current that follows the supply node:

| operating point | ss_cold, 6 kohm, code 0 | ff, 1.98 V, -40 C, 5 Mohm, code 0 |
|---|---|---|
| `optran 0 0 0 0.2u 60u 0` (DC solver first) | hung | 32 s, 74.9 degrees |
| `optran 1 0 0 1u 60u 20u` (ramp) | 31 s, 86.4 degrees | hung |
| `optran 1 0 0 0.2u 60u 0` | 29 s, 86.4 degrees | 29 s, 74.9 degrees |
| DC solver with gmin stepping | 30 s, 86.4 degrees | 42 s, 74.9 degrees |

**Cause.** Two faults of ngspice 45's transient operating point. After a failed DC attempt, or from a plain current source that is at full value before the supply node has risen, the transient starts from a state that it can take many minutes to leave. With a supply ramp, it runs properly only for the first analysis after the circuit is loaded or reset, and it leaves an independent current source below its value, so the bias block ran on a fraction of its 1 uA. No setting of optran got through all four hard cases and the CI corners.

**Fix.** No bench uses optran now. The settle and power benches start from a 10 us ramp of the supply, the bias and the working electrode with no operating point, like the sweep, and hold code 0 until 60 us, over twice the slowest start-up measured (21.5 us at ss_cold in the full CI run). The stability, follower and noise benches take their operating points from the DC solver, which gave the same figures as the transient in the table and at every case at tt and ss_cold (within 0.03 degree). Each analysis's operating point is the one that the check below reads. The follower bench resets before every analysis. The stability bench resets once and then takes one S-parameter analysis a case, whose DC solution starts from the junction guess whatever the case before left, and the noise bench runs one noise analysis and checks its own operating point (see the notes on loop gain from one operating point and on a reset before the first analysis). The DC solver's stepping once settled on an unstable state of the class-AB loop with both output devices on, with RE 0.8 V from its tap, so each analysis's operating point is kept (`.option keepopinfo`) and the OTA's inverting input must lie within 10 mV of its target there. Otherwise the bench names the case and prints no phase margin or noise figure, so the row fails rather than taking a figure from the wrong state.
