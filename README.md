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

The five blocks are hand-written SPICE subcircuits in `spice/`, one block a file, with the reason for each size beside the device. The DAC core `dac`, the string and the tree in one leaf, is a regular array written by `scripts/gen_arrays.py`, as is the top level. The OTA is a rail-to-rail complementary folded cascode with an nfet_01v8_lvt n-pair and a pfet_01v8_lvt p-pair, so that both pairs overlap by several hundred millivolts even when slow and cold, and a Miller-compensated class-AB output stage with a floating control. Devices are sized from gm/ID tables that `make gmid` builds in ngspice at every corner, and the tree's path from `scripts/tree_path.py`.

The string is 313 res_high_po units of 5.73 x 3.78 um, 90 kohm at tt, and the tree's 510 transmission gates grow as 2^(level/2) from 2/0.15 and 6/0.35 at level 0 to 24/0.15 and 136/1 at level 7. Together they add 26.8 nV/rtHz at code 128 at ss_hot, inside the 30 nV/rtHz that the quieter input stage of the next stage budgets for them (see the note on the core's sizing).

The OTA and the DAC core are drawn. `layout/ota.py` and `layout/dac.py` build them with gdstk from plain rectangles of the kit's layers, and sign-off extracts both (capacitance only), so every bench of the whole circuit simulates the extracted OTA and the extracted core, with the code buffer, the bias block and the test mux as schematics.

The test sequencer `jerstat_seq` (`rtl/jerstat_seq.sv`) is synthesisable SystemVerilog that lets a production tester step the macro through 16 codes with one strobe. It runs in Icarus, and in ngspice through `d_cosim` in the test-mode bench, and goes through the stock OpenROAD flow on sky130_fd_sc_hd. `model/jerstat.va` is a Verilog-A model of the macro, fitted at each corner from block runs. The datasheet (`doc/datasheet.md`) describes jerstat for a chip team that integrates it.

## Results

All figures below come from the full `.ci/run` of commit 74dd7fb in a fresh clone on 8 cores with an empty HOME (31 minutes of wall time). All three configurations ended with SIGNOFF PASS. "Macro" means the whole circuit with the OTA and the DAC core extracted and the code buffer, bias block and test mux as schematics. "Fixture" means the OTA extracted with the bias block and the test mux as schematics in the same cell, with vdac taken from an ideal tap through the string's Thevenin resistance at mid-scale plus the corner's worst tree path. The datasheet has every row with its limit and margin, generated from this run's values by `scripts/datasheet_table.py`.

| figure | limit | simulated as | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| DNL, 256 codes | at most 0.5 LSB | macro | 0.013 | 0.016 | 0.002 | 0.014 |
| transfer error against VDD (29 + k)/313 | at most 1 LSB | macro | 0.017 | 0.012 | 0.119 | 0.082 |
| RE move from the 5 Mohm to the 6 kohm cell, worst code | at most 2 mV | fixture | 0.090 | 0.071 | 0.150 | 0.243 |
| phase margin, worst of nine cases | at least 55 deg | macro | 66.2 | 64.8 | 68.3 | 66.9 |
| lowest unity-gain frequency into the cell | | macro | 90 kHz | 88 kHz | 67 kHz | 92 kHz |
| 16-LSB step to 0.5 LSB, worst edge | at most 10 us | macro | 6.36 | 6.69 | 8.00 | 6.03 |
| start-up to 0.5 LSB | at most 50 us | macro | 17.4 | 21.5 | 15.4 | 14.0 |
| test mode: tp against RE over the 16 sequenced codes | at most 1 LSB | macro and sequencer | 0.009 | 0.024 | 0.014 | 0.009 |
| test mode: tp against VDD (29 + k)/313 (the project's own row) | at most 1 LSB | macro and sequencer | 0.017 | 0.029 | 0.129 | 0.084 |
| model against transistors, worst code | at most 2 mV | model against macro | 0.101 | 0.100 | 0.312 | 0.188 |
| model's transfer error (the project's own row) | at most 1 LSB | model | 0.015 | 0.011 | 0.064 | 0.062 |
| DNL of the core alone (`signoff/dac.toml`) | at most 0.5 LSB | core extracted, code buffer and OTA schematics | 0.015 | 0.028 | 0.018 | 0.043 |
| string current | | core extracted | 20.0 uA | 16.3 uA | 15.2 uA | 24.5 uA |
| input pair overlap (the project's own row) | at least 100 mV | OTA extracted, bias schematic | 722 | 267 | 654 | 1234 |
| OTA alone as a follower, phase margin | at least 55 deg | OTA extracted, bias schematic | 65.7 | 64.7 | 68.0 | 66.2 |
| RE noise at 1 kHz (stretch row, not met) | at most 60 nV/rtHz | macro | 127 | 113 | 155 | 149 |
| of which string and tree | at most 30 nV/rtHz at ss_hot (the plan's budget) | macro | 20.5 | 22.1 | 26.8 | 22.1 |

At tt the quiescent power is 131.6 uW against 200 uW (macro). Over the 30 mismatch samples at tt the endpoint-fit INL is at most 0.25 LSB (limit 1 LSB, sample 11), and the OTA's offset sigma is 1.80 mV in the p-pair region and 1.54 mV in the n-pair region (limit 2.5 mV). These come from the linearity bench, which runs two decks a sample: a short run of the extracted core with the code buffer reads all 256 string taps at code 0, and the OTA on its fixture steps through 38 of that sample's own taps and reads its offset at each. RE is the tap plus the offset interpolated in tap voltage. Each deck draws its own mismatch, so the fixture's OTA is not the OTA that the macro would draw with the same seed, just as the string and the OTA are independent in silicon. The bench's check of its own interpolation missed by at most 0.024 LSB over the 30 samples (the project's row, 0.05 LSB), and `make linearity-check` checks each part against a full 256-code loop (see the note on the composite INL). The load row is also read on the fixture. At tt and ff_hot it agrees with the macro's old two-cell sweep within 9 uV on every code but the multiples of 16, where the macro had not yet settled from the tree's charge kick (see the note on the load row from the OTA's fixture). The OTA's own flicker noise sets most of the RE noise (126 of 127 nV/rtHz at tt), as the plan expected.

The sequencer's bench found no failure and its reset test no unknown output bit. The stock flow routed it with no violation, with 19.5 ns of setup slack and 0.23 ns of hold slack at the slow and fast corners with a 5% derate, at a 100 ns strobe period.

The loop is compensated for the specification's cell. From `make plots` at commit e737396 (outside CI, tt, code 128, macro), its phase margin falls to 55 degrees at about 828 pF of double layer with 54 ohm of solution resistance, and at about 403 pF with 1 kohm, where the 432 pF cell gives 53.7 degrees. The datasheet's section on driving other electrodes has the whole sweep.

The DNL and INL at tt, from the sweep bench's run in `make plots` at commit e737396 (macro, no mismatch; DNL 0.013 LSB and INL 0.016 LSB, as in the CI run):

![DNL and INL at tt](doc/linearity_tt.png)

Each code is held 4.6 time constants of the loop at its own corner (8.2 us at tt), so what is left is the microvolt resolution of the readings and, at the major carries, about 0.01 LSB of the tree's charge kick that has not settled.

## Layout

### The OTA

![The drawn OTA](doc/ota_layout.png)

The picture is drawn by `scripts/plot_layout.py` from the GDS of `layout/ota.py`, in `make plots` at commit e737396.

The OTA takes 39,299 um2 (230 x 171 um), the area that sign-off reports from LVS. Magic's full rules and the kit's KLayout deck find no error, netgen matches the layout to `spice/ota.spice` (30 devices, 12 ports), and extraction adds 3,880 fF of wiring capacitance.

The p side (tail, p-pair and its steering device, folded sources, output PMOS) sits in the left column and the n side with the class-AB control in the right one, with a routing channel between them in which every net has one vertical metal3 trunk. Every block is a set of MOSFET rows in its own tap ring, with a tap rung between rows, so no diffusion lies more than 7.3 um from a tap. The n-pair, the p-pair, the steering devices, the folded sources and the bottom mirror are common-centroid with a dummy finger at each end, and the output devices sit at the bottom edge with 3 um to 5 um vdd, vss and out buses. Each Miller capacitor is four 38 x 38 um MIM units, interleaved ABBA up one column and BAAB up the other over the p side, with the bottom plates on out and the top plates on gate_p and gate_n. Every port is labelled on its metal3 trunk.

### The DAC core

![The drawn DAC core](doc/dac_layout.png)

The picture is drawn by `scripts/plot_layout.py --width 600` from the GDS of `layout/dac.py` at commit 74dd7fb.

The DAC core takes 61,785 um2 (253 x 245 um), as sign-off reports it. Magic's full rules and the kit's KLayout deck find no error, netgen matches the layout to `spice/dac.spice` (1,333 devices after its merging, and 19 ports), and extraction adds 12,007 fF of wiring capacitance.

A unit cell holds one res_high_po unit with the level-0 gate of its tap above it. The cells repeat along rows of 16 units, each row ending in a dummy unit, and the rows are joined end to end on metal1 in a serpentine, so that neighbouring taps are neighbours and a gradient across the array gives a smooth bow. Every cell has the same orientation and the same resistor surroundings. The 57 units whose gates are not in use and the dummies keep the gate's poly over bare field, tied to vss, so that no transistor forms there. Levels 1 to 3 of the tree sit in a slice beside each row, levels 4 to 7 in two columns to the right, and the select lines run along the band. The level-0 outputs run on metal4 over a vss shield, clear of the resistor bodies, because Magic couples metal over a body to both of its terminals. A vss guard ring surrounds the array and the band, with a substrate tap strip in every row and an n-well tap beside every pfet. The taps are labelled t0 to t255 on metal, and the linearity bench reads them in the extracted netlist.

The code buffer, the bias block and the test mux are not drawn. Estimated from the unit sizes with a footprint for each device, the test mux would take about 12,800 um2 (most of it the 20 pF of MIM), the bias block about 2,500 um2 and the code buffer, now three times wider, under 1,000 um2. With the drawn OTA and core the macro comes to roughly 117,000 um2 before its top-level wiring, of which 101,084 um2 are drawn and the rest is an estimate.

## Corners, crossings and faults

CI runs four corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss, 1.62 V, 125 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C), and 30 fixed-seed mismatch samples at tt. `make crossings` runs each block's shortest bench once more at four crossings outside CI, with the core bench for the drawn core and the sweep at ff, 1.62 V, 125 C. Its run at commit 3d95bb2, with the benches as they now stand, met every row there, with a phase margin of 59.8 degrees at ss, -40 C with low R and C as the closest. The table is in `doc/crossings.md`.

Five faults are planted, and the same CI run caught each:

| fault | planted in | caught by | figure under the fault |
|---|---|---|---|
| the NMOS output replica of the bias block drawn at 0.85 um instead of 8.5 um | `spice/bias.spice` | the power row at tt | 483 uW |
| the string's bottom end two units short, 27 units below tap 0 instead of 29, in the netlist and the drawn array | `scripts/gen_arrays.py` | the model's transfer row, through the fitted n_low | 1.83 to 1.88 LSB at the four corners |
| the n-pair's drains exchanged | `layout/ota.py` | LVS of the OTA | no match |
| the level-0 gates of taps 6 and 7 exchanged | `layout/dac.py` | LVS of the core | no match |
| the sequencer's code bus wired in reverse | `rtl/jerstat_seq.sv` | the seq_bench row | 186 failures |

The test sequencer `jerstat_seq` has its own page, Test sequencer, with its design, benches and timing constraints. The figures on that page come from `signoff sim` runs of the `seq` and `flow` benches, and the CI run above gave the same.

## Verilog-A model

`model/jerstat.va` models the whole macro with the ports of `jerstat` for ngspice through OpenVAF, with its parameters fitted from block runs at each corner. The page "Verilog-A model" describes its equations, the fit, how the `model_fit` and `sweep` benches judge it, and the INL over 1,000 mismatch draws that `make model-inl` runs.

## CPU time

The same CI run took 165.7 CPU minutes of simulation and layout checks, inside the plan's budget of 200 and its aim of 180. It ran on 8 cores in 31 minutes of wall time. Each figure is the time that `rusage all` printed at the end of each ngspice run, one thread a run, or the CPU time that a command bench prints for itself and its children, summed by `scripts/cpu_table.py` over the run folders of all three configurations. The layout checks' time is sign-off's own. The last column names the levers that changed each row since the full CI run of commit 2dd354f, whose figure is beside it.

| runs of | runs | CPU minutes | at commit 2dd354f | levers since |
|---|---|---|---|---|
| jerstat: sweep, with the model fitted and swept and the load row on the fixture | 4 | 77.3 | 151.1 | the load row from the OTA on its fixture, so one whole-circuit sweep a corner, into the 5 Mohm cell |
| dac: core | 4 | 26.6 | 38.6 | a reset before the first analysis |
| jerstat: stability | 4 | 12.2 | 22.1 | both probe injections from one S-parameter analysis, no reset between cases, a reset before the first |
| jerstat: linearity | 30 | 11.4 | 104.7 | two small decks a sample, the core's taps and the OTA on its fixture |
| jerstat: settle | 4 | 9.7 | 10.4 | a reset before the first analysis |
| jerstat: testmode | 4 | 9.7 | 18.6 | the default truncation tolerance, which XSPICE had cut, and a reset |
| jerstat: flow (on every core) | 1 | 4.2 | 4.3 | none |
| jerstat: startup | 4 | 3.3 | 3.0 | a reset before the first analysis |
| jerstat: noise | 4 | 3.2 | 7.0 | one noise analysis checked on its own operating point, and a reset |
| jerstat: model_fit | 4 | 1.9 | 2.0 | none |
| jerstat: model_fit under the string fault | 4 | 1.8 | 1.7 | none |
| ota: follower | 4 | 1.3 | 1.2 | none |
| dac: DRC, LVS and extraction | 1 | 1.2 | 1.4 | none |
| jerstat: power under the replica fault | 1 | 0.7 | 0.6 | none |
| jerstat: power | 1 | 0.6 | 0.7 | none |
| ota: cmsweep | 4 | 0.4 | 0.3 | none |
| ota: DRC, LVS and extraction | 1 | 0.3 | 0.3 | none |
| jerstat: seq, and seq under the bus fault | 2 | 0.0 | 0.0 | none |
| total | 81 | 165.7 | 368.2 | |

Every lever was taken only where it moved no reading by more than a stated tolerance (0.005 LSB for a voltage) at tt and ss_hot, or where its form is exact for its figure. The sweep's maximum step of 1 us was measured again and refused, because it moved RE by 56 uV at tt. The note on the extracted core's cost has every lever tried, taken or not, with its measured saving. The same bench's CPU time varied by up to two times between runs on a busy machine, so only a full run on a quiet machine, like this one, counts. Rows without a lever moved by up to 0.2 CPU minutes between the two runs, and the start-up bench's reset saved nothing that this run shows.

On two cores the run would take at least 83 minutes, half its CPU time, inside CI's limit of 120 minutes. That is an estimate, not a run. On a machine 1.5 times slower with only two cores it would come to about 125 minutes, just over the limit, so a move to such a machine would need the plan revisited.

## Running it

| command | what it does |
|---|---|
| `make sweep` | the main job: the 256-code sweep of the macro at tt into the 5 Mohm cell (`CORNER=ss_cold` for another corner) with its DNL, INL and transfer figures and the fitted model's error against it, the load row from the OTA on its fixture, and `doc/linearity_tt.png` |
| `make test` | the tests: pytest, the layouts, then `signoff run` on `signoff/ota.toml`, `signoff/dac.toml` and `signoff/jerstat.toml` |
| `make bench BENCH=settle CORNER=ss_hot` | one bench at one corner while designing |
| `make layout` | the GDS of each drawn block from its script in `layout/`, into `build/gds`. Every target that simulates draws a missing or outdated layout first |
| `make crossings` | each block's shortest bench at the four crossings, into `doc/crossings.md` |
| `make -j2 plots` | the datasheet's curves in `doc/` from the plot benches and the sweep, outside CI, with the figures behind them and the supply current at a full-scale code change in `build/plots/summary.txt`. A run is redone only when its deck or the circuit changes |
| `make linearity-check` | the composite INL in its two parts, after a 30-sample run and `make sweep`: the fixture through all 256 of a sample's own taps for the three samples with the largest offset step, and the composite at nominal against the macro's sweep |
| `make gmid` | gm/ID tables of the four device types at every corner, into `build/gmid` |
| `make seq` | the sequencer's Icarus bench and reset test |
| `make model-inl` | endpoint-fit INL of the Verilog-A model over 1,000 mismatch draws of the string and both offsets |
| `make flow` | the sequencer through the stock OpenROAD flow at the slow and fast corners (`NUM_CORES=2 make flow` on a shared machine) |

The project needs ngspice 45, OpenVAF for the model, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pytest, matplotlib and gdstk, Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which runs Magic, netgen and KLayout for the layout checks. `signoff run` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` is empty, and the noise row is a stretch row that gates nothing. `scripts/plot_layout.py` needs the klayout Python module (`$PYTHON_EXE` has it) and is not run in CI.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the five blocks, the top level `jerstat` and its copy with the loop brought out, `jerstat_probed` |
| `layout/` | the layout scripts of the OTA and the DAC core, and the kit's layers and drawing helpers that both import |
| `rtl/` | the test sequencer in SystemVerilog |
| `flow/` | the sequencer's flow settings and timing constraints |
| `benches/` | ngspice decks, one a bench, each printing its figures as `name = value`, and the sequencer's Icarus benches |
| `jerstat/` | the INL and DNL extractor, the linearity bench and its composite INL, the noise grouping, the sweep bench with the model's fit, the OTA's fixture that both command benches use, the model's mismatch draws, and the runners of the sequencer's benches and flow |
| `scripts/` | gm/ID tables and the tree's path, the array and tap-error generators, the plots, and the crossings, CPU and datasheet tables |
| `model/` | the Verilog-A model of the macro and its generated per-code string error |
| `signoff/` | the locked limits, the configurations with their benches and planted faults, and the pending list |
| `crossings/` | the configurations of the crossing corners, outside CI |
| `plots/` | the plot benches and their configuration, outside CI |
| `tests/` | pytest cases of known answer in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review table, the crossings, the test sequencer's and the model's pages, and notes on each design failure |
