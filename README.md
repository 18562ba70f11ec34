# jerstat

jerstat is an 8-bit potentiostat DAC for an electrochemical biosensor on SKY130. It holds the reference electrode (RE) of a cell at one of 256 potentials, VDD (29 + k)/313 for code k, which runs from 0.150 V to 1.470 V at 1.62 V. A rail-to-rail class-AB OTA drives the counter electrode (CE) until RE sits at the selected tap, with up to ±134 uA through the cell. It works from 1.62 V to 1.98 V and from -40 C to 125 C, and a test mode routes the loop onto an on-chip dummy electrode and a test pin for a production tester.

```
 code0..7 ──► codebuf ──► b, bn ─────────────────┐
 test_en ───►         ──► test, test_n ──┐        │
                                          │        ▼
 vdd ── string256 (29 + 255 + 29 units) ── t0..t255 ──► dectree ──► vdac
                                          │                          │ inp
 ibias (1 uA in) ──► bias ──► seven bias voltages ─────────────► ota ──► ce pad
                                          ▼                          ▲ inn
 re pad ─────────────────────────────► testmux ──── fb ─────────────┘
                                          │  test: ce ─► dummy electrode ─► fb
                                          └─ test: dummy node ─► tp pad
```

All six blocks are hand-written SPICE subcircuits in `spice/`, one block a file, with the reason for each size beside the device. The string and the tree are regular arrays written by `scripts/gen_arrays.py`. The OTA is a rail-to-rail complementary folded cascode with an nfet_01v8_lvt n-pair and a pfet_01v8_lvt p-pair, so that both pairs overlap by several hundred millivolts even when slow and cold, and a Miller-compensated class-AB output stage with a floating control. Devices are sized from gm/ID tables that `make gmid` builds in ngspice at every corner.

## Results

All figures below come from the schematic (every block as transistors, with estimated wire loads), in the full `signoff run` of commit de98205 made by `.ci/run` on 8 cores. No block is drawn yet, so nothing is from an extracted layout, and no figure comes from a model.

| figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DNL, 256 codes | at most 0.5 LSB | 0.043 | 0.063 | 0.024 | 0.038 |
| transfer error against VDD (29 + k)/313 | at most 1 LSB | 0.033 | 0.053 | 0.153 | 0.090 |
| RE move from the 5 Mohm to the 6 kohm cell | at most 2 mV | 0.21 | 0.20 | 0.19 | 0.28 |
| phase margin, worst of nine cases | at least 55 deg | 58.2 | 56.3 | 60.8 | 58.6 |
| lowest unity-gain frequency into the cell | | 129 kHz | 131 kHz | 97 kHz | 128 kHz |
| 16-LSB step to 0.5 LSB | at most 10 us | 4.17 | 4.22 | 5.22 | 4.12 |
| start-up to 0.5 LSB | at most 50 us | 13.9 | 17.6 | 11.6 | 11.6 |
| input pair overlap (the project's own row) | at least 100 mV | 732 | 292 | 665 | 1242 |
| string current | | 6.23 uA | 5.09 uA | 4.76 uA | 7.59 uA |
| RE noise at 1 kHz (stretch row, not met) | at most 60 nV/rtHz | 126 | 111 | 154 | 149 |

At tt the quiescent power is 109 uW against 200 uW, and the endpoint-fit INL of the 30 mismatch samples is at most 0.45 LSB (limit 1 LSB). In that run the offset bench lost one mismatch sample, whose operating point failed, so the offset rows were not measured there. The bench now starts from a power-up ramp, and `signoff sim signoff/jerstat.toml offset --samples 30` on it gave an offset sigma of 1.51 mV in the p-pair region and 1.61 mV in the n-pair region (limit 2.5 mV), from the schematic. The OTA's own flicker noise sets most of the RE noise (121 of 126 nV/rtHz at tt), as the plan expected. The planted fault, a slipped decimal point in the class-AB replica of the bias block, raised the power at tt to 520 uW and was caught.

The DNL and INL at tt, from the same run:

![DNL and INL at tt](doc/linearity_tt.png)

The spikes at codes 64, 96, 128, 160 and 192 (at most 0.043 LSB) are what is left of the major-carry glitches after the 6 us that each code is held in the transient sweep.

## CPU time

The full run of commit de98205 took 491 CPU minutes of simulation, 68.6 minutes of wall time on 8 cores, against the plan's budget of 60 CPU minutes. The code sweeps are transients of the whole circuit, because every DC point of this netlist falls back to gmin stepping in ngspice (see the notes in `doc/notes/`). The times are each run's wall time from its files, one ngspice thread a run.

| bench | runs | CPU minutes |
|---|---|---|
| sweep | 34 | 286 |
| load | 4 | 63 |
| offset | 30 | 53 |
| stability | 4 | 51 |
| settle | 4 | 18 |
| noise | 4 | 9 |
| startup | 4 | 5 |
| cmsweep | 4 | 4 |
| power | 1 | 3 |
| planted fault (power at tt) | 1 | 4 |

## Running it

| command | what it does |
|---|---|
| `make sweep` | the main job: the 256-code sweep at tt (`CORNER=ss_cold` for another corner), its DNL, INL and transfer figures, and `doc/linearity_tt.png` |
| `make test` | the tests: pytest, then `signoff run signoff/jerstat.toml` on every bench, corner and mismatch sample |
| `make bench BENCH=settle CORNER=ss_hot` | one bench at one corner while designing |
| `make gmid` | gm/ID tables of the four device types at every corner, into `build/gmid` |

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with pytest and matplotlib, and the sign-off command `signoff`. `signoff run` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. Until the parts listed in `signoff/pending` are built and met, a clean run ends with SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | the six blocks and the top level `jerstat` |
| `benches/` | ngspice decks, one a bench, each printing its figures as `name = value` |
| `jerstat/` | the INL and DNL extractor and the noise grouping, run after the sweep and noise benches |
| `scripts/` | gm/ID tables, the array generator and the linearity plot |
| `signoff/` | the locked limits, the configuration with the benches and the planted fault, and the pending list |
| `tests/` | pytest cases of known answer in `tests/cases/`, the planted fault in `tests/faults/` |
| `doc/` | the design review table, the test sequencer's description and notes on each design failure |
