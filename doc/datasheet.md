# jerstat datasheet

jerstat is an 8-bit potentiostat DAC for SKY130. It holds the reference electrode (RE) of an electrochemical cell at one of 256 potentials ratiometric to the supply, and drives the counter electrode (CE) with up to ±134 uA until RE sits at that potential. It runs from 1.62 V to 1.98 V and from -40 C to 125 C, takes 1 uA of bias, and has a test mode in which a production tester steps it through 16 codes with one strobe and reads it on one analog pin.

## Block diagram

```
 code0..7 ──► codebuf ──► b, bn ─────────────────┐
 test_en ───►         ──► test, test_n ──┐        │
                                          │        ▼
 vdd ── dac: string (29 + 255 + 29 units) ── t0..t255 ──► tree ───► vdac
                                          │                          │ inp
 ibias (1 uA in) ──► bias ──► cascode and tail biases ─────────► ota ──► ce pad
                                          ▼                          ▲ inn
 re pad ─────────────────────────────► testmux ──── fb ─────────────┘
                                          │  test: ce ─► dummy electrode ─► fb
                                          └─ test: dummy node ─► tp pad

 strobe, rst_n, test_en, code_in[7:0] ──► jerstat_seq ──► code0..7
```

A string of 313 equal res_high_po units (90 kohm at tt) divides the supply, and a binary tree of 510 low-Vt transmission gates selects one of the 256 taps between the 29 units at each end. The string and the tree form one drawn unit array, the DAC core. The OTA is a rail-to-rail complementary folded cascode (nfet_01v8_lvt and pfet_01v8_lvt pairs with gm steering between them) with a Miller-compensated class-AB output stage, so it drives the cell's full current at either end of the range while the whole macro draws 73 uA at tt (131.6 uW), 20 uA of it in the string. The test mux closes the loop through RE in normal mode. In test mode it moves the loop onto an on-chip dummy electrode (about 100 kohm to mid-supply and 20 pF of MIM) and puts that node on tp. The sequencer `jerstat_seq` is synthesised logic that sits beside the macro and drives its code pins.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| code0 ... code7 | digital in | the code k, CMOS levels, code0 the LSB |
| test_en | digital in | 1 selects the dummy electrode and the test pin |
| ibias | analog in | 1 uA into the pin from a current source at vdd |
| ce | analog out | counter-electrode drive |
| re | analog in | reference-electrode sense, carries no current |
| tp | analog out | test pin, high impedance outside test mode |

The subcircuit `jerstat` in `spice/jerstat.spice` takes its ports in this order. The sequencer's pins are in the page on the test sequencer.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 V to 1.98 V |
| temperature | -40 C to 125 C |
| bias | 1 uA into ibias |
| cell as characterised | CE, 54 ohm of solution, RE with 85 fF, then 432 pF of double layer parallel to 5 Mohm or 6 kohm to a working electrode at VDD/2 |
| code pins | driven through 1 kohm with 2 ns edges |
| tester load on tp | 100 Mohm parallel to 30 pF |

## Transfer function

Code k sets

    V_RE(k) = VDD (29 + k) / 313,    LSB = VDD / 313

so RE runs from 0.150 V to 1.470 V in 5.18 mV steps at 1.62 V, and from 0.183 V to 1.797 V in 6.33 mV steps at 1.98 V. At 1.62 V this is exactly the specification's range of 0.15 V to VDD - 0.15 V with an LSB of (VDD - 0.3 V)/255. A pure string cannot keep a fixed 0.15 V from each rail at every supply, so at higher supplies the ends stay further from the rails. DNL and INL are endpoint-fit and do not depend on this choice. The transfer error rows below are measured against this line.

## Supply current

At tt the macro draws 73 uA from vdd when idle, 20 uA of it in the string, and 91 uA at ff_hot. A code change adds two bursts. Within a few nanoseconds of the edge the code buffer charges and discharges the tree's select lines, and the tree's switching kicks vdac. Over the next microseconds the OTA slews the cell to the new potential. On a rising step it takes the cell's charge from vdd (432 pF over 1.47 V is about 0.63 nC at tt) while its output NMOS idles off, so the net charge above the idle current is smaller. On a falling step the cell discharges into vss and vdd sees little more than the code buffer.

The table gives the peak supply current and the charge above the idle current for a full-scale change into the 5 Mohm cell, from `signoff sim plots/plots.toml supply --corner tt` and `--corner ff_hot` at commit 262ed63 (transistors, OTA and core extracted, no mismatch). The peaks fall 2 ns to 4 ns after the code edge and last a few nanoseconds.

| code change | corner | peak supply current | charge in the first 100 ns | charge in 30 us |
|---|---|---|---|---|
| 0 to 255 | tt | 4.45 mA | 17.7 pC | 0.434 nC |
| 255 to 0 | tt | 8.23 mA | 17.6 pC | 0.003 nC |
| 0 to 255 | ff_hot | 6.48 mA | 22.4 pC | 0.320 nC |
| 255 to 0 | ff_hot | 8.70 mA | 21.1 pC | 0.022 nC |

For example, 2.2 nF of local decoupling holds the supply within 10 mV through the fast burst at ff_hot (22 pC), and the slow charge of the rising step is about 15 uA on average over the 30 us, which the supply's own regulation carries.

## Characteristics

Every row of the specification, with the rows the project added, at each of the four corners that CI runs: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 125 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C). Rows with mismatch run 30 fixed-seed samples at tt. "Transistors, OTA and core extracted" means the whole circuit at transistor level, with the OTA and the DAC core as their drawn layouts extracted (capacitance only) and the code buffer, bias block and test mux as schematics with estimated wire loads. The load row comes from the OTA on its fixture (the OTA extracted, with the bias block and the test mux as schematics in the same cell, and vdac from an ideal tap behind the string's and the tree's resistance), and the INL and offset rows from two decks a sample, a short run of the extracted core with the code buffer for the string's taps and the OTA on the same fixture for its offsets. The last three rows run on a drawn block alone, in its own configuration. The margin is to the limit at the worst corner, in the row's unit.

<!-- rows: generated by scripts/datasheet_table.py, do not edit by hand -->

From the full .ci/run of commit 74dd7fb in a fresh clone (signoff run on signoff/jerstat.toml, signoff/ota.toml and signoff/dac.toml, each SIGNOFF PASS).

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | least margin | from | status |
|---|---|---|---|---|---|---|---|---|---|
| DNL over all codes, 5 Mohm cell, transistors | at most 0.5 | LSB | 0.0132 | 0.0164 | 0.0024 | 0.0144 | 0.48 | transistors, OTA and core extracted | met |
| endpoint-fit INL before any trim, transistors, every mismatch sample: every string tap of the drawn core, with the loop's offset measured across the range, both from that sample's mismatch draws | at most 1 | LSB | 0.25 (samples, worst of 30) |  |  |  | 0.75 | core extracted with the code buffer, and the OTA extracted on its fixture, in two decks | met |
| main function at typical alone: RE against VDD (29 + code)/313 over all codes, transistors | at most 1 | LSB | 0.0172 |  |  |  | 0.98 | transistors, OTA and core extracted | met |
| main function at every corner: RE against VDD (29 + code)/313 over all codes, transistors | at most 1 | LSB | 0.0172 | 0.012 | 0.12 | 0.0823 | 0.88 | transistors, OTA and core extracted | met |
| RE move from the 5 Mohm cell to the 6 kohm cell, every code | at most 2 | mV | 0.0895 | 0.071 | 0.15 | 0.24 | 1.76 | OTA extracted on its fixture, bias and test mux schematics | met |
| OTA input offset sigma in the p-pair region, untrimmed | at most 2.5 | mV | 1.80 (sigma of 30) |  |  |  | 0.70 | core extracted with the code buffer, and the OTA extracted on its fixture, in two decks | met |
| OTA input offset sigma in the n-pair region, untrimmed | at most 2.5 | mV | 1.54 (sigma of 30) |  |  |  | 0.96 | core extracted with the code buffer, and the OTA extracted on its fixture, in two decks | met |
| loop phase margin at codes 0, 128 and 255 into both cells and the dummy electrode | at least 55 | deg | 66.2 | 64.8 | 68.3 | 66.9 | 9.78 | transistors, OTA and core extracted | met |
| 16-LSB steps to within 0.5 LSB, transistors | at most 10 | us | 6.36 | 6.69 | 8.00 | 6.03 | 2.00 | transistors, OTA and core extracted | met |
| from vdd at 90% to RE within 0.5 LSB for good | at most 50 | us | 17.4 | 21.5 | 15.4 | 14.0 | 28.5 | transistors, OTA and core extracted | met |
| quiescent power at 1.8 V and 27 C, transistors | at most 200 | uW | 132 |  |  |  | 68.4 | transistors, OTA and core extracted | met |
| RE noise at 1 kHz, estimated from .noise | at most 60 | nV/rtHz | 127 | 113 | 155 | 149 | -95.0 | transistors, OTA and core extracted | missed (stretch) |
| main function at every corner: test pin against the normal output over 16 sequenced codes | at most 1 | LSB | 0.00887 | 0.0244 | 0.0141 | 0.00854 | 0.98 | transistors, OTA and core extracted | met |
| Verilog-A model against the transistors on every code | at most 2 | mV | 0.10 | 0.0996 | 0.31 | 0.19 | 1.69 | model against transistors | met |
| self-checking sequencer bench in Icarus | at most 0 |  | 0 (one run, no corner) |  |  |  | 0 | RTL in Icarus | met |
| unknown output bits after reset in Icarus | at most 0 |  | 0 (one run, no corner) |  |  |  | 0 | RTL in Icarus | met |
| routing violations after the stock OpenROAD flow | at most 0 |  | 0 (one run, no corner) |  |  |  | 0 | routed netlist in OpenROAD | met |
| worst setup slack at the slow and fast corners with a 5% derate | at least 0 | ns | 19.5 (one run, no corner) |  |  |  | 19.5 | routed netlist in OpenROAD | met |
| worst hold slack at the slow and fast corners with a 5% derate | at least 0 | ns | 0.23 (one run, no corner) |  |  |  | 0.23 | routed netlist in OpenROAD | met |
| loop offset at codes 32, 54, 66, 192, 210 and 226 against its interpolation from the composite's grid, every mismatch sample | at most 0.05 | LSB | 0.0237 (samples, worst of 30) |  |  |  | 0.0263 | core extracted with the code buffer, and the OTA extracted on its fixture, in two decks | met |
| test pin against VDD (29 + code)/313 over the 16 sequenced codes, so that an error common to tp and RE is still seen | at most 1 | LSB | 0.0172 | 0.0294 | 0.13 | 0.0841 | 0.87 | transistors, OTA and core extracted | met |
| Verilog-A model fitted at the corner: RE against VDD (29 + code)/313 over all codes, 5 Mohm cell | at most 1 | LSB | 0.0154 | 0.0107 | 0.0644 | 0.0617 | 0.94 | model | met |
| the OTA alone, extracted, with the bias block's schematic as its fixture, as a follower through 54 ohm into the 5 Mohm cell, the 6 kohm cell and 20 pF, at the common modes of codes 0, 128 and 255 | at least 55 | deg | 65.7 | 64.7 | 68.0 | 66.2 | 9.68 | OTA extracted alone, bias schematic | met |
| common-mode span where both input tails carry at least half their current, the OTA extracted with the bias block's schematic as its fixture, as a follower into the 5 Mohm cell | at least 100 | mV | 722 | 267 | 654 | 1234 | 167 | OTA extracted alone, bias schematic | met |
| DNL over all codes of the string and tree alone, drawn and extracted, with the code buffer's schematic driving the selects and the OTA's input as the load on vdac | at most 0.5 | LSB | 0.0148 | 0.0276 | 0.0178 | 0.0431 | 0.46 | core extracted alone, code buffer, bias and OTA schematics | met |

<!-- end of generated rows -->

The noise row is the specification's stretch row, and it is missed. The pairs' flicker noise at 1 kHz sets most of it, and the plan expected this unless the input devices grow several times. The string and the tree together add 20.5 to 26.8 nV/rtHz over the four corners (26.8 at ss_hot), inside the 30 nV/rtHz that leaves room for a quieter input stage.

## Curves

The curves come from `make plots` at commit e737396, which runs the plot benches in `plots/` (copies of the CI benches that also write their waveforms) and draws them with `scripts/plot_datasheet.py`. The sweep's run was made at commit 715eda4, whose circuit and sweep deck are the same. Every run simulates the whole macro at transistor level with the OTA and the DAC core extracted from their layouts and the other blocks as schematics, without mismatch, except the load curve, which comes from the OTA on its fixture as in the load row.

RE against code at tt into the 5 Mohm cell, with its error against VDD (29 + k)/313 and, below, RE's move from the 5 Mohm to the 6 kohm cell from the OTA on its fixture (the sweep bench, `signoff sim plots/plots.toml sweep --corner tt`). The worst error is -0.017 LSB at code 32, and RE moves by at most 0.090 mV, at code 0. The spikes at the multiples of 16 are the tree's charge kick at the major carries, which has not quite settled at the end of each code's hold.

![RE against code at tt](transfer_tt.png)

DNL and INL at tt from the same sweep, without mismatch. With mismatch the INL is set by the string units and the step between the two input pairs' offsets (see the INL row above and the model's distribution below).

![DNL and INL at tt](linearity_tt.png)

The slowest 16-LSB step, at ss_hot, from code 255 to 239 into the 6 kohm cell (`signoff sim plots/plots.toml step --corner ss_hot`). RE is inside 0.5 LSB (2.6 mV) after 8.00 us.

![16-LSB step at ss_hot](step_ss_hot.png)

The loop gain in the case with the least phase margin of the stability bench, code 128 into the 5 Mohm cell at ss_cold (`signoff sim plots/plots.toml loop_gain --corner ss_cold`): 64.8 degrees at 131 kHz. The lowest unity-gain frequency into either cell at that corner is 88 kHz.

![Loop gain at ss_cold](loop_gain_ss_cold.png)

RE noise density at code 128 into the 5 Mohm cell, estimated from .noise (`signoff sim plots/plots.toml noise_density` at tt and ff_hot). At 1 kHz it is 127 nV/rtHz at tt (126 of it from the OTA, 19 from the string and 7 from the tree) and 149 nV/rtHz at ff_hot.

![RE noise density](noise_density.png)

## Driving other electrodes

The loop is compensated for the cell of the specification, 54 ohm of solution resistance and 432 pF of double layer. A larger double layer or a higher solution resistance lowers the phase margin, because the solution resistance and the double layer add a pole inside the loop. At tt and code 128 the margin falls to 55 degrees at about 828 pF with 54 ohm, and at about 403 pF with 1 kohm (`signoff sim plots/plots.toml electrode --corner tt` at commit e737396). The bench cell itself, 432 pF behind 1 kohm, gives only 53.7 degrees. As it stands, jerstat therefore drives small electrodes in low-resistance solutions. A larger electrode needs a larger Miller capacitance or a series-RC compensation at the CE pad, which has not been designed. The margins at ss_cold run about 1.5 degrees below those at tt in the stability bench, and this sweep has not been run there.

![Phase margin against double-layer capacitance at tt](phase_margin_cdl_tt.png)

| C_dl | PM, 54 ohm | f_u, 54 ohm | PM, 1 kohm | f_u, 1 kohm |
|---|---|---|---|---|
| 100 pF | 79.6 deg | 141 kHz | 75.0 deg | 139 kHz |
| 278 pF | 72.0 deg | 138 kHz | 61.8 deg | 130 kHz |
| 432 pF | 66.2 deg | 134 kHz | 53.7 deg | 121 kHz |
| 774 pF | 56.3 deg | 124 kHz | 42.8 deg | 104 kHz |
| 1.29 nF | 46.6 deg | 110 kHz | 34.1 deg | 87 kHz |
| 3.59 nF | 29.5 deg | 76 kHz | 20.9 deg | 56 kHz |
| 10 nF | 18.1 deg | 48 kHz | 12.6 deg | 35 kHz |

## Test mode

With test_en high the loop closes through the dummy electrode instead of RE, and the dummy node appears on tp through a switch of at most 35 kohm. The CE pad is still driven and the RE pad is not sensed, so a production tester leaves both open. The sequencer `jerstat_seq` then steps the code on each rising edge of its strobe through 0, 30, 45, 51, 75, 85, 102, 120, 135, 153, 170, 180, 204, 210, 225 and 255, and holds 255 after the fifteenth strobe. Each pair of code bits is set one way in one of these codes and the other way in another, so a reversed bus, a swapped pair or a bridge between two code pins changes at least one reading.

The test-mode bench enters test mode, waits 50 us, gives 15 strobes 20 us apart and reads tp just before each strobe and at the end, with the tester's 100 Mohm and 30 pF on tp. It then drives the same 16 codes onto the code pins itself in normal mode and reads RE in the 5 Mohm cell. The two readings agree within the match row above at every corner, and tp alone meets VDD (29 + k)/313 within the test-mode transfer row. A tester can therefore check the code path, the string, the tree and the OTA at 16 points from one pin.

| tester step | value |
|---|---|
| settle after test_en rises | 50 us |
| strobe interval | 20 us |
| read tp | just before each strobe and 20 us after the last |
| tp load | up to 30 pF |

The sequencer's timing closes at a 100 ns strobe period at the slow and fast corners (the page on the test sequencer has its constraints), far faster than a tester needs.

## Model

`model/jerstat.va` is a Verilog-A model of the macro with the same ports, for ngspice through OpenVAF. Its tap is VDD (n_low + k)/n_total, its OTA an offset that blends between the two pairs' values over the crossover, a DC gain, one pole, a slew rate and output current limits, and its test mux switches the loop onto a dummy electrode. Its parameters are fitted at each corner from block runs of the transistor netlist, and it agrees with the transistors within the model rows above. The page "Verilog-A model" has its equations and parameters.

Over 1,000 mismatch draws of the string units (0.63% a unit) and both pair offsets (1.80 mV and 1.54 mV sigma) at tt, the model's endpoint-fit INL has a mean of 0.12 LSB, a 99th percentile of 0.28 LSB and a worst of 0.33 LSB, and no draw exceeds 1 LSB (`make model-inl` at commit df052ec, seed 1). These figures come from the model, not from transistors. The model's offset changes only between the two pairs, while in the transistor samples it also drifts along the range, so the INL row from 30 transistor samples (worst 0.25 LSB) remains the one that signs off.

## Area

| block | area | from |
|---|---|---|
| ota | 39,299 um2 (230 um x 171 um) | the drawn layout, as sign-off reports it |
| dac, the string and the tree | 61,785 um2 (253 um x 245 um) | the drawn layout, as sign-off reports it |
| testmux with the dummy electrode | about 12,800 um2, most of it the 20 pF of MIM | estimated from the unit sizes |
| bias | about 2,500 um2 | estimated from the unit sizes |
| codebuf | under 1,000 um2 | estimated from the unit sizes |
| macro | roughly 117,000 um2 before its top-level wiring, 101,084 um2 of it drawn | the sum |
| jerstat_seq | 80 cells, 598 um2 of cells on a 60 um x 60 um die | the stock OpenROAD flow on sky130_fd_sc_hd |

The estimates give each device a footprint from its drawn size and spacing, and are not a layout.

![The drawn DAC core](dac_layout.png)

## Status

The sign-off command `signoff run signoff/jerstat.toml` judges every row above on the macro, `signoff run signoff/ota.toml` judges the OTA alone and `signoff run signoff/dac.toml` the DAC core alone (each with DRC in Magic and KLayout, LVS in netgen and its row on the extracted layout). The noise row is a stretch row, printed and missed. Five planted faults must each be caught: a slipped decimal in the bias block's output replica (power), a string two units short at its bottom end in the netlist and the array (the model's transfer row), the OTA's n-pair drains exchanged in the layout (LVS), two neighbouring taps exchanged in the core's layout (LVS) and the sequencer's code bus reversed (the sequencer bench).

The code buffer, the bias block and the test mux have not been drawn, so no row has been run on a full extracted layout. An offset trim is not part of this version.
