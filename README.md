# jerstat

jerstat is an 8-bit potentiostat DAC for an electrochemical biosensor on SKY130. It holds the reference electrode (RE) of a cell at one of 256 potentials, VDD (29 + k)/313 for code k, which runs from 0.150 V to 1.470 V at 1.62 V. A rail-to-rail class-AB OTA drives the counter electrode (CE) until RE sits at the selected tap, with up to ±134 uA through the cell. It works from 1.62 V to 1.98 V and from -40 C to 125 C, and a test mode routes the loop onto an on-chip dummy electrode and a test pin for a production tester.

```
 code0..7 ──► codebuf ──► b, bn ─────────────────┐
 test_en ───►         ──► test, test_n ──┐        │
                                          │        ▼
 vdd ── dac: string (29 + 255 + 29 units) ── t0..t255 ──► tree ───► vdac
                                          │                          │ inp
 ibias (1 uA in) ──► bias ──► seven bias voltages ─────────────► ota ──► ce pad
                                          ▼                          ▲ inn
 re pad ─────────────────────────────► testmux ──── fb ─────────────┘
                                          │  test: ce ─► dummy electrode ─► fb
                                          └─ test: dummy node ─► tp pad

 strobe, rst_n, test_en, code_in[7:0] ──► jerstat_seq ──► code0..7
```

All six blocks are hand-written SPICE subcircuits in `spice/`, one block a file, with the reason for each size beside the device. The string and the tree are regular arrays written by `scripts/gen_arrays.py`. The OTA is a rail-to-rail complementary folded cascode with an nfet_01v8_lvt n-pair and a pfet_01v8_lvt p-pair, so that both pairs overlap by several hundred millivolts even when slow and cold, and a Miller-compensated class-AB output stage with a floating control. Devices are sized from gm/ID tables that `make gmid` builds in ngspice at every corner.

The OTA is drawn. `layout/ota.py` builds it with gdstk from plain rectangles of the kit's layers, and sign-off extracts it (capacitance only), so every bench of the whole circuit simulates the extracted OTA with the other five blocks as schematics.

The test sequencer `jerstat_seq` (`rtl/jerstat_seq.sv`) is synthesisable SystemVerilog that lets a production tester step the macro through 16 codes with one strobe. It runs in Icarus, and in ngspice through `d_cosim` in the test-mode bench, and goes through the stock OpenROAD flow on sky130_fd_sc_hd. `model/jerstat.va` is a Verilog-A model of the macro, fitted at each corner from block runs. The datasheet (`doc/datasheet.md`) describes jerstat for a chip team that integrates it.

## Results

All figures below come from the full `.ci/run` of commit 5f997d7 in a fresh clone on 8 cores with an empty HOME (31.5 minutes of wall time). Both configurations ended with SIGNOFF PASS. The runs of commits 1f2d69e and 673ec9e before it gave the same figures. The OTA was the extracted layout and the other five blocks were schematics with estimated wire loads, except where a row says it comes from the model or the logic. The datasheet has every row with its limit and margin, generated from this run's values by `scripts/datasheet_table.py`.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DNL, 256 codes | at most 0.5 LSB | 0.0004 | 0.0017 | 0.0021 | 0.0117 |
| transfer error against VDD (29 + k)/313 | at most 1 LSB | 0.017 | 0.011 | 0.138 | 0.091 |
| RE move from the 5 Mohm to the 6 kohm cell, worst code | at most 2 mV | 0.090 | 0.058 | 0.150 | 0.243 |
| phase margin, worst of nine cases | at least 55 deg | 65.4 | 63.5 | 67.5 | 66.1 |
| lowest unity-gain frequency into the cell | | 90 kHz | 88 kHz | 67 kHz | 92 kHz |
| 16-LSB step to 0.5 LSB, worst edge | at most 10 us | 6.32 | 6.66 | 7.95 | 6.00 |
| start-up to 0.5 LSB | at most 50 us | 17.4 | 21.5 | 15.4 | 14.0 |
| test mode: tp against RE over the 16 sequenced codes | at most 1 LSB | 0.009 | 0.024 | 0.014 | 0.009 |
| test mode: tp against VDD (29 + k)/313 (the project's own row) | at most 1 LSB | 0.018 | 0.030 | 0.149 | 0.095 |
| model against transistors, worst code (model) | at most 2 mV | 0.031 | 0.022 | 0.376 | 0.220 |
| model's transfer error (model, the project's own row) | at most 1 LSB | 0.015 | 0.012 | 0.071 | 0.066 |
| input pair overlap (the project's own row) | at least 100 mV | 725 | 274 | 656 | 1239 |
| string current | | 6.23 uA | 5.09 uA | 4.76 uA | 7.59 uA |
| RE noise at 1 kHz (stretch row, not met) | at most 60 nV/rtHz | 131 | 118 | 160 | 153 |
| OTA alone as a follower, phase margin (OTA configuration) | at least 55 deg | 65.7 | 64.7 | 68.0 | 66.2 |

At tt the quiescent power is 106.7 uW against 200 uW. Over the 30 mismatch samples at tt the endpoint-fit INL is at most 0.52 LSB (limit 1 LSB, sample 6), and the OTA's offset sigma is 1.85 mV in the p-pair region and 1.32 mV in the n-pair region (limit 2.5 mV). These come from the linearity bench, which reads every string tap and the loop's offset at 38 codes in one run a sample and builds the transfer from them (see `doc/notes/`). Its check of its own interpolation missed by at most 0.014 LSB over the 30 samples (the project's row, 0.05 LSB). The OTA's own flicker noise sets most of the RE noise (126 of 131 nV/rtHz at tt), as the plan expected.

The sequencer's bench found no failure and its reset test no unknown output bit. The stock flow routed it with no violation, with 19.5 ns of setup slack and 0.23 ns of hold slack at the slow and fast corners with a 5% derate, at a 100 ns strobe period.

The loop is compensated for the specification's cell. From `make plots` at commit 3dfd465 (outside CI, tt, code 128), its phase margin falls to 55 degrees at about 795 pF of double layer with 54 ohm of solution resistance, and at about 387 pF with 1 kohm, where the 432 pF cell gives 53 degrees. The datasheet's section on driving other electrodes has the whole sweep.

The DNL and INL at tt, from the same run:

![DNL and INL at tt](doc/linearity_tt.png)

In that run each code was held 11 us, 4.6 time constants of the loop at its slowest corner, so what is left above code 150 is the microvolt resolution of the readings.

## Layout of the OTA

![The drawn OTA](doc/ota_layout.png)

The OTA takes 39,299 um2 (230 x 171 um), the area that sign-off reports from LVS. Magic's full rules and the kit's KLayout deck find no error, netgen matches the layout to `spice/ota.spice` (30 devices, 12 ports), and extraction adds 3,880 fF of wiring capacitance.

The p side (tail, p-pair and its steering device, folded sources, output PMOS) sits in the left column and the n side with the class-AB control in the right one, with a routing channel between them in which every net has one vertical metal3 trunk. Every block is a set of MOSFET rows in its own tap ring, with a tap rung between rows, so no diffusion lies more than 7.3 um from a tap. The n-pair, the p-pair, the steering devices, the folded sources and the bottom mirror are common-centroid with a dummy finger at each end, and the output devices sit at the bottom edge with 3 um to 5 um vdd, vss and out buses. Each Miller capacitor is four 38 x 38 um MIM units, interleaved ABBA up one column and BAAB up the other over the p side, with the bottom plates on out and the top plates on gate_p and gate_n. Every port is labelled on its metal3 trunk.

The rest of the macro has not been drawn. Estimated from the unit sizes with a footprint for each device, the tree's 510 transmission gates would take about 15,000 um2, the test mux about 12,800 um2 (most of it the 20 pF of MIM), the 313 string units about 5,000 um2, the bias block about 2,500 um2 and the code buffer under 300 um2, so the macro would come to roughly 75,000 um2 before its top-level wiring. This is an estimate, not a drawn area.

## Corners, crossings and faults

CI runs four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 125 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), and 30 fixed-seed mismatch samples at tt. `make crossings` runs each block's shortest bench once more at four crossings outside CI. The table is in `doc/crossings.md`, and every row is met there. The first crossing run found the loop at 51 degrees at ss, -40 C with low R and C, which is why the Miller capacitors grew (see `doc/notes/`).

Four faults are planted, and the same CI run caught each:

| fault | planted in | caught by |
|---|---|---|
| fault | planted in | caught by | figure under the fault |
|---|---|---|---|
| the NMOS output replica of the bias block drawn at 0.85 um instead of 8.5 um | `spice/bias.spice` | the power row at tt | 458 uW |
| the string's bottom end two units short, 27 units below tap 0 instead of 29 | `spice/string256.spice` | the model's transfer row, through the fitted n_low | 1.83 to 1.89 LSB at the four corners |
| the n-pair's drains exchanged | `layout/ota.py` | LVS of the OTA | no match |
| the sequencer's code bus wired in reverse | `rtl/jerstat_seq.sv` | the seq_bench row | 186 failures |

The test sequencer `jerstat_seq` has its own page, Test sequencer, with its design, benches and timing constraints. The figures on that page come from `signoff sim` runs of the `seq` and `flow` benches, and the CI run above gave the same.

## Verilog-A model

`model/jerstat.va` models the whole macro with the ports of `jerstat` for ngspice through OpenVAF, with its parameters fitted from block runs at each corner. The page "Verilog-A model" describes its equations, the fit, how the `model_fit` and `sweep` benches judge it, and the INL over 1,000 mismatch draws that `make model-inl` runs.

## CPU time

The same CI run took 232.9 CPU minutes of simulation, against the plan's budget of 240 for the whole run with every stage built. Each figure is the time that `rusage all` printed at the end of each ngspice run, one thread a run, or the CPU time that a command bench prints for itself and its children, summed by `scripts/cpu_table.py` over the run folders of both configurations. The layout checks' time is sign-off's own.

| runs of | runs | CPU minutes |
|---|---|---|
| sweep, both cells | 4 | 65.9 |
| linearity | 30 | 57.8 |
| model (fit, model sweep and transistor sweep) | 4 | 32.7 |
| stability | 4 | 19.3 |
| testmode | 4 | 17.6 |
| cmsweep | 4 | 13.0 |
| settle | 4 | 11.9 |
| startup | 4 | 3.8 |
| noise | 4 | 3.4 |
| flow (on every core) | 1 | 2.0 |
| model_fit | 4 | 1.3 |
| model_fit under the string fault | 4 | 1.1 |
| follower (OTA configuration) | 4 | 1.1 |
| power | 1 | 0.8 |
| power under the replica fault | 1 | 0.6 |
| DRC, LVS and extraction of the OTA | 1 | 0.2 |
| seq, and seq under the bus fault | 2 | 0.0 |
| total | 80 | 232.9 |

The same benches took 224.8 CPU minutes in the run of commit 1f2d69e and 205.4 in that of commit 673ec9e, so the times vary by about 15% from run to run on this machine, and eight runs at once make each slower than it is alone. Every run has stayed inside the budget, but this one left only 7 minutes, so a slower run could go over. The levers are the test-mode bench's normal-mode half (16 codes of 20 us) and the model bench's transistor sweep, which holds each code as long as the sweep bench does. On two cores a run would take about two hours of wall time, at CI's limit of 120 minutes. The code sweeps stay transients of the whole circuit, because in the simulator mode that sign-off uses every point of a DC sweep restarts from the junction guess (see the note "DC sweeps in ngspice's HSPICE mode").

Since that run the sweep bench has taken over the model's comparison, so the transistor sweep runs once a corner, and it holds each code 4.6 time constants of the loop at its own corner (8.2 us at tt, 8.4 us at ss_cold, 11 us at ss_hot and 8 us at ff_hot). The shorter hold saves little, because most of a sweep's Newton iterations fall in the few microseconds after each code edge. At tt with the 90 kohm DAC core it cut them by 6% (108,853 against 116,100), and the whole bench took 1,256 CPU seconds in a `signoff sim` run. cmsweep now runs in the OTA's configuration at the same cost as before, because it has always simulated only the OTA and the bias block, and every point of its DC sweep falls back to gmin stepping (256,799 Newton iterations at tt).

## Running it

| command | what it does |
|---|---|
| `make sweep` | the main job: both 256-code sweeps at tt (`CORNER=ss_cold` for another corner), their DNL, INL, transfer and load figures, the fitted model's error against them, and `doc/linearity_tt.png` |
| `make test` | the tests: pytest, the layouts, then `signoff run` on `signoff/ota.toml`, `signoff/dac.toml` and `signoff/jerstat.toml` |
| `make bench BENCH=settle CORNER=ss_hot` | one bench at one corner while designing |
| `make layout` | the GDS of each drawn block from its script in `layout/`, into `build/gds`. Every target that simulates draws a missing or outdated layout first |
| `make crossings` | each block's shortest bench at the four crossings, into `doc/crossings.md` |
| `make -j2 plots` | the datasheet's curves in `doc/` from the plot benches and the sweep, outside CI, with the figures behind them in `build/plots/summary.txt`. A run is redone only when its deck or the circuit changes |
| `make linearity-check` | the composite INL against the full 256-code loop for the three samples with the largest offset step, after a 30-sample run |
| `make gmid` | gm/ID tables of the four device types at every corner, into `build/gmid` |
| `make seq` | the sequencer's Icarus bench and reset test |
| `make model-inl` | endpoint-fit INL of the Verilog-A model over 1,000 mismatch draws of the string and both offsets |
| `make flow` | the sequencer through the stock OpenROAD flow at the slow and fast corners (`NUM_CORES=2 make flow` on a shared machine) |

The project needs ngspice 45, OpenVAF for the model, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pytest, matplotlib and gdstk, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which runs Magic, netgen and KLayout for the layout checks. `signoff run` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` is empty, because every row is built and met (the noise row is a stretch row and gates nothing), so a clean run ends with SIGNOFF PASS. `scripts/plot_layout.py` needs the klayout Python module (`$PYTHON_EXE` has it) and is not run in CI.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the six blocks and the top level `jerstat` |
| `layout/` | the OTA's layout script |
| `rtl/` | the test sequencer in SystemVerilog |
| `flow/` | the sequencer's flow settings and timing constraints |
| `benches/` | ngspice decks, one a bench, each printing its figures as `name = value`, and the sequencer's Icarus benches |
| `jerstat/` | the INL and DNL extractor, the composite INL of the linearity bench and the noise grouping, run after their benches, the model's fit and mismatch draws, and the runners of the sequencer's benches and flow |
| `scripts/` | gm/ID tables, the array and tap-error generators, the plots, and the crossings, CPU and datasheet tables |
| `model/` | the Verilog-A model of the macro and its generated per-code string error |
| `signoff/` | the locked limits, the configurations with their benches and planted faults, and the pending list |
| `crossings/` | the configuration of the crossing corners, outside CI |
| `plots/` | the plot benches and their configuration, outside CI |
| `tests/` | pytest cases of known answer in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the design review table, the crossings, the test sequencer's description and notes on each design failure |
