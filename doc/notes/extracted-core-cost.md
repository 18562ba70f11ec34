# The extracted core's cost in every bench

**Seen.** The first drawn core, simulated extracted, made the core bench take 1,139 CPU seconds at tt against 433 s on the schematic, and the power bench 180 s against 61 s. The stability bench took 1,457 s against 383 s. The extracted netlist held 2,136 MOSFETs and 12,196 circuit equations against the schematic's 1,020 instances and 6,569 equations. The plan had counted on about 5% more for the extracted core.

**Cause.** Three things. Every finger is a device of its own in the extracted netlist, every unused or row-end unit cell carried a tied-off gate (312 dummy MOSFETs), and Magic's coupling capacitors add fill to the matrix. The default sparse solver suffers most from the fill: its factor time rose fivefold in the core bench.

**Fix.** The tree's finger counts were cut and the layout redrawn with exactly the netlist's fingers and no dummy MOSFETs (1,124 MOSFETs, 7,136 equations), which brought the core bench to 619 s. The benches that take no operating point use KLU, which carries the extracted core at about the schematic's cost on the default solver (power bench at tt: 68 s extracted with KLU, 61 s schematic without). The stability, noise and test-mode benches stay on the default solver. KLU missed the operating point at ss_cold in the stability bench (a false state 254 mV from regulation), noise analysis does not work with it, and in the test-mode bench with the extracted core it took three times the Newton iterations and read tp up to 1.5 mV away from RE at four of the 16 codes at tt.

Other levers were tried at tt on the extracted core and not taken:

| lever | saving | why not taken |
|---|---|---|
| device bypass | 25% in the core bench, 7% in the power bench, none in the linearity bench | too small in the benches that cost most |
| maximum step of 1 us instead of 0.5 us | 19% of the sweep's iterations, 9% of the linearity bench's | RE read 16 uV high in the sweep, and the linearity bench's interpolation check moved from 0.008 to 0.011 LSB |
| both cells in one sweep, switched within each code | 38% of the sweep's iterations | the 6 kohm readings were 0.25 mV to 0.33 mV off, because the load step had not settled in the hold |
| voltage injection alone in the stability bench | 55% of its time | the phase margin read up to 1 degree high at ss_cold (dummy electrode, code 128) and 0.3 degrees in the binding case |

Gear instead of the trapezoidal rule saved 11% of the sweep's iterations with readings within 2 uV, and was taken. cmsweep runs as a slow ramp instead of a DC sweep, and the model's transistor sweep is gone, as the CPU table in the README shows. The whole run still needs more than the plan's 200 CPU minutes, and the budget stands in `signoff/pending`.
