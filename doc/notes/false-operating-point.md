# False operating point of the class-AB loop

**Seen.** The stability bench reported 273 degrees of phase margin and a 1.2 kHz crossover at code 255 into the 5 Mohm cell. Its operating point had RE at 0.81 V against a tap of 1.63 V, both output devices on and 1.5 mA from the supply. The DC solver had fallen back from gmin stepping and source stepping to a short transient, and a `.nodeset` near the right voltages did not help.

**Cause.** The loop with its floating class-AB control has an unstable equilibrium with both output devices conducting. A transient started from that state returns to the regulated one (RE at 1.633 V, 55 uA) within 60 us, so no start-up reaches it, but the DC solver can.

**Fix.** Every bench that needs an operating point takes it from a 100 us transient at full supply (`optran 0 0 0 0.2u 100u 0`), which is about six times the slowest start-up time seen. The sweep, load and offset benches instead start with a ramp of the supply and hold their first code until 100 us, and the start-up bench ramps the supply itself. The offset bench was moved to a ramp after the transient operating point of one mismatch sample (seed 9) stopped with "timestep too small" in a full sign-off run, and that of another (seed 8) did not finish with a smaller step.
