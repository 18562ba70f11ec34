# The extracted core's cost in every bench

**Seen.** The first drawn core, simulated extracted, made the core bench take 1,139 CPU seconds at tt against 433 s on the schematic, the power bench 180 s against 61 s and the stability bench 1,457 s against 383 s (`signoff sim` runs at tt). Its netlist held 2,136 MOSFETs and 12,196 circuit equations against the schematic's 1,020 instances and 6,569 equations. The plan had counted on about 5% more for the extracted core, and on a whole run of about 190 CPU minutes.

**Cause.** Every finger is a device of its own in the extracted netlist, every unused or row-end unit cell carried a tied-off gate (312 dummy MOSFETs), and Magic's coupling capacitors add fill to the matrix. The default sparse solver suffers most from the fill: its factor time rose fivefold in the core bench. Beyond that, the core is most of the macro's devices, so every whole-circuit bench pays for its parasitics.

**Fix.** Three rounds, each measured before the next.

1. The plan's levers: the model's transistor sweep went into the sweep bench, each corner's sweep holds 4.6 time constants of its own loop, cmsweep became a 1 ms ramp on the OTA's fixture (0.3 CPU minutes a run of four instead of 13), and the benches that take no operating point moved to KLU, which carries the extracted core at about the schematic's cost on the default solver (power bench at tt: 68 s extracted with KLU, 61 s schematic without). The shorter hold saved only 6% of the sweep's iterations, because most of them fall in the microseconds after each code edge.
2. The layout: the tree's finger counts were cut and the core redrawn with exactly the netlist's fingers and no dummy MOSFETs (1,124 MOSFETs, 7,136 equations), which brought the core bench to 619 s and the stability bench to 713 s.
3. The solver: KLU's failures on this netlist came from behavioural sources that read a node (see the note on KLU and the operating point). With every pin on a plain source or bridge, the stability bench took 335 s at ss_cold against 680 s, and the test-mode bench 280 s at tt against 909 s, both with the same readings. The sweep runs in Gear, which saved 11% of its iterations.

The full CI run of commit 2dd354f then took 368.2 CPU minutes, 57 minutes on eight cores, against the plan's 200. The sweep took 151 of them, the linearity bench 105 and the core bench 39. The budget stands in `signoff/pending`.

Levers tried at tt on the extracted core and not taken:

| lever | saving | why not taken |
|---|---|---|
| device bypass | 25% in the core bench, 7% in the power bench, none in the linearity bench | too small in the benches that cost most |
| maximum step of 1 us instead of 0.5 us | 19% of the sweep's iterations, 9% of the linearity bench's | RE read 16 uV high in the sweep, and the linearity bench's interpolation check moved from 0.008 to 0.011 LSB |
| both cells in one sweep, switched within each code | 38% of the sweep's iterations | the 6 kohm readings were 0.25 mV to 0.33 mV off, because the load step had not settled in the hold |
| voltage injection alone in the stability bench | 55% of its time | the phase margin read up to 1 degree high at ss_cold (dummy electrode, code 128) and 0.3 degrees in the binding case |
| codes in Gray order in the core bench | 15% of its iterations | large steps of the OTA at the higher bits, which would need longer holds to keep vdac clean |

What is left is structural. The load row could come from the OTA on its fixture, with its input at each code's tap, instead of a second whole-circuit sweep, which would save about 75 CPU minutes. The linearity bench's loop offsets could come from the OTA's fixture likewise. Both change what the benches simulate, so they wait for a review of the plan.
