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

RESULTS_TABLE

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
