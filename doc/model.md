# Verilog-A model

`model/jerstat.va` models the whole macro with the ports of `jerstat`, and OpenVAF compiles it for ngspice. Each code pin is a smooth step at VDD/2, and the tap is VDD (n_low + k)/n_total. The OTA adds an offset that moves from the p-pair's value to the n-pair's as the n-pair takes its share of the input gm,

    share_n = on_n (1 - (1 - share_mid) on_p),   offset = vos_p + share_n (vos_n - vos_p)

where on_n and on_p are tanh steps of the common mode at n_on above vss and p_off below vdd. The first stage is a transconductor with a tanh current limit into a capacitor with a leak, which gives the DC gain, one pole at f_unity and the slew rate. The output stage drives CE with separate source and sink current limits. In test mode fb comes from the dummy node, the OTA output drives the dummy electrode through the drive switch, and the dummy node reaches tp through the pin switch. Outside test mode tp is left at high impedance. OpenVAF is continuous-time only, so the model uses none of cross, timer, transition, idtmod or absdelay.

The parameters are fitted at each corner by `python3 -m jerstat.model_fit`, which runs three block benches through the corner's netlist:

| parameter | from | tt |
|---|---|---|
| n_low, n_total | string, tree and code buffer at codes 0 and 255 | 29.0013, 313.0026 |
| vos_p, vos_n | OTA and bias as a follower in the 5 Mohm cell, RE - input at codes 0 and 255, split by the fitted share at each | -0.101 mV, -0.039 mV |
| n_on, n_width, p_off, p_width, share_mid | the n-pair's share of both pairs' currents over a ramp from code 0 to code 255, least-squares fit | 0.502 V, 91.7 mV, 0.450 V, 95.3 mV, 0.467 |
| slew_rate | 10% to 90% of a full-scale step in the same run, the slower edge | 0.124 V/us |
| i_source, i_sink | the same run with CE loaded by 10 ohm to VDD/2 | 58.9 mA, 24.0 mA |
| gain, f_unity | loop gain of the follower at code 128 by a Tian probe, from 1 mHz | 96.0 dB, 136 kHz |

The defaults in the source are these tt values. The test mux keeps its design values, and the per-code `tap_error_K` parameters (in string units, written by `scripts/gen_tap_error.py`) are zero unless a mismatch draw sets them. The DC operating point of the follower can land on the unstable class-AB state, so the loop-gain run checks that the input and output agree within 10 mV and the fit fails otherwise.

Two command benches judge the model. `model_fit` fits and then steps the model through all 256 codes with the sweep bench's own deck, and prints its transfer_error_max_lsb against VDD (29 + k)/313 in the 5 Mohm cell. That figure is the project's row model_transfer (at most 1 LSB), so a circuit fault that moves a parameter fails a short bench. The `sweep` bench runs the transistor sweep into the 5 Mohm cell once for the DNL and transfer rows (the load row comes from the OTA on its fixture in the same bench), fits the model at the same corner, steps it through the same deck with the same hold, and prints model_error_max_mv, the largest difference in RE between model and transistors over the codes of the 5 Mohm cell (locked row model_agreement, at most 2 mV). Model and transistors are both read at the end of each code's hold.

The full CI run of commit 74dd7fb, with the OTA and the DAC core extracted, gave these:

| corner | model transfer error | model against transistors | CPU, model_fit |
|---|---|---|---|
| tt | 0.015 LSB | 0.101 mV | 25 s |
| ss_cold | 0.011 LSB | 0.100 mV | 32 s |
| ss_hot | 0.064 LSB | 0.312 mV | 29 s |
| ff_hot | 0.062 LSB | 0.188 mV | 29 s |

The worst agreement at tt and ss_cold falls at code 128, where the tree's charge kick at the major carry has not quite settled at the end of the transistors' hold, while the model has no such kick. With the string fault planted in a copy, the row failed at all four corners (1.83 to 1.88 LSB in the same run). Before the core was drawn, the `model` bench ran its own transistor sweep with 11 us a code and gave 0.031, 0.022, 0.376 and 0.220 mV (full CI runs of commits 1f2d69e, 673ec9e and 5f997d7). OpenVAF adds about 2.5 s a run.

At ss_hot the transistors' transfer bows by about 0.07 LSB between the end codes (-0.07 LSB at code 0, -0.14 LSB at code 133), while the model, fitted at the end codes, stays near -0.065 LSB, so the largest difference lies at mid-scale. We have not yet separated the string's part of that bow from the OTA's.

`make model-inl` runs the model over 1,000 mismatch draws (seed 1) at tt. The figures below come from its runs at commit df052ec. Each draw gives each of the 313 string units its own error and turns the taps into the model's tap_error parameters. The unit's sigma is 0.63%, from res_high_po's 2.06 %um over the square root of the body's area (5.73 um by 3.78 um plus 0.247 um, as the kit models it) and 6.3 %um over the square root of the heads' width (plus 0.156 um), each weighted by its share of the unit's resistance (228 ohm of body, 59 ohm of heads). Each pair's offset is drawn around its nominal value with the sigma from the linearity bench's 30 samples (1.80 mV for the p-pair, 1.54 mV for the n-pair, from the two-deck bench). One instance a draw sweeps all codes in DC, and RE gives the endpoint-fit INL.

| draws | mean | sigma | 99th percentile | worst | over 1 LSB |
|---|---|---|---|---|---|
| string (0.63% a unit) and offsets | 0.120 LSB | 0.049 LSB | 0.276 LSB | 0.333 LSB | 0 |
| string with the body term alone (0.34%, `--head-matching 0`) and offsets | 0.091 LSB | 0.048 LSB | 0.235 LSB | 0.290 LSB | 0 |
| offsets alone (`--matching 0 --head-matching 0`) | 0.072 LSB | 0.052 LSB | 0.221 LSB | 0.282 LSB | 0 |

The whole run takes about 10 CPU seconds. The first row is the default of the make target. With the wider unit the string's share of the INL has shrunk to about that of the offsets: with the 1.41 um unit of the first design (1.44% a unit) and offsets of 1.85 mV and 1.32 mV, the make target gave a mean of 0.213 LSB and a worst of 0.533 LSB at commit ee607ca. The model's offset moves only through the blend of the two pairs' values. In the transistors' mismatch samples the offset also drifts along the range (see the note on the composite INL), and the worst of the 30 samples, 0.25 LSB, lies inside the model's distribution. The model's figure is therefore a lower bound on the OTA's share of the INL, not a replacement for the linearity bench.
