# Test-mode bench: two counts for each strobe

**Seen.** in the first run of the test-mode bench at tt, tp read codes 0, 45, 75, 102 and so on, so the sequencer's count advanced by two on every strobe and reached 15 after eight strobes.

**Cause.** the bench's adc_bridge had in_low = 0.3 V and in_high = 0.7 V, and it gives X to the Icarus side while the strobe's 2 ns edge crosses that band. In Verilog both 0 to X and X to 1 are rising edges, so the count saw two.

**Fix.** the tester lines go through a bridge with one threshold at 0.5 V, so each edge is a single 0 to 1 change. The sequencer's count is still clocked only by the strobe, as in the chip, where a production tester gives clean edges.
