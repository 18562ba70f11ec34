# Pair currents of the extracted OTA

**Seen.** With the OTA extracted, the overlap bench could no longer read the pair currents. It probed them as device currents (`@m.xota.xpair_n_plus...[id]`), and the extracted netlist has Magic's device names, with every finger a device of its own.

**Cause.** The extraction keeps the schematic's net names but not its device names.

**Fix.** The bench drives copies of the schematic's four pair devices from the OTA's own nets (inp, RE, common_n, common_p and the four folded nodes) through ideal sources and reads their currents. The copies load nothing. In `signoff sim` runs at tt the overlap came out at 731.9 mV on the schematic, as it did with the device probes, and at 725.3 mV on the extracted OTA. The copies have the schematic's sizes (n-pair 6/8 in one finger), while the layout splits each n-pair device into four 1.5 um fingers, which fall in another model bin. The half-current points come from each copy's own current normalised to its maximum, so a difference in threshold between the bins moves them only slightly.
