# Model: no single-pair region at ff_hot

**Seen.** In the model fit at ff_hot the n-pair's share of the two pairs' currents reaches only 0.77 at code 255, so no code shows the n-pair's offset alone, and a fit that read vos_n at code 255 would take a blend of both pairs for it.

**Cause.** At 1.98 V and 125 C the low-Vt p-pair's threshold is low enough that its tail stays on up to the top of the range, so the crossover lies partly beyond the ramp.

**Fix.** The fit takes the n-pair's share over the ramp from code 0 to code 255 (each pair's current over its largest value on the ramp), fits both tanh steps by least squares to the part that is seen, and solves vos_p and vos_n from the offsets at codes 0 and 255 together with the fitted share at each. At ff_hot the n-pair's largest current on the ramp is not its full current, so the share there is approximate. The model agrees with the transistors within 0.22 mV at ff_hot against the 2 mV row.

The largest difference at any corner is at ss_hot, 0.38 mV at code 133. There the transistors' transfer bows by about 0.07 LSB between the end codes, which a model fitted at the end codes does not follow. We have not yet split that bow between the string and the OTA.
