# jerstat jobs

PYTHON ?= python3
CONFIG := signoff/jerstat.toml
CORNER ?= tt
SIM = signoff sim $(CONFIG)

# every simulation reads the drawn blocks as extracted, so their layouts come first
LAYOUTS := build/gds/ota.gds build/gds/dac.gds

.PHONY: all gmid sweep bench seq flow linearity-check model-inl test pytest layout signoff crossings plots clean

all: test

# gm/ID tables of the kit's devices at every corner, into build/gmid
gmid:
	$(PYTHON) scripts/gmid.py

# main job: the 256-code sweep at one corner, its figures and the DNL and INL plot
sweep: $(LAYOUTS)
	$(SIM) sweep --corner $(CORNER) --samples 0
	$(PYTHON) -m jerstat.linearity build/signoff/jerstat.sim.sweep/spec/sweep/$(CORNER)/sweep.txt \
		--table build/linearity_$(CORNER).csv
	$(PYTHON) scripts/plot_linearity.py build/linearity_$(CORNER).csv doc/linearity_$(CORNER).png

# the composite INL checked in its two parts, outside CI. For the three samples with the largest
# offset step in the last 30-sample run (SEEDS), the fixture steps through all 256 of the sample's
# own taps. signoff sim cannot run one sample alone, so samples 1 up to the largest seed all run
# again, and only the chosen ones add the full loop. At nominal, the composite is compared with the
# whole circuit's 256-code sweep at tt, from make sweep unless SWEEP_TT names another sweep.txt.
LINEARITY_RUN ?= build/signoff/jerstat/spec/linearity
SEEDS ?= $(shell $(PYTHON) -m jerstat.composite --largest-steps $(LINEARITY_RUN) 2>/dev/null)
SWEEP_TT ?= build/signoff/jerstat.sim.sweep/spec/sweep/tt/sweep.txt
JOBS ?= 2
CHECK_OUT ?= build/linearity_check
LAST_SEED = $(shell printf '%s\n' $(SEEDS) 2 | sort -n | tail -n 1)
FULL_AT = $(foreach n,1 2 3,$(if $(word $(n),$(SEEDS)),--at full_seed$(n)=$(word $(n),$(SEEDS))))
NOMINAL = $(CHECK_OUT)/nominal/spec/linearity/tt

linearity-check: $(LAYOUTS)
	@test -n "$(SEEDS)" || { $(PYTHON) -m jerstat.composite --largest-steps $(LINEARITY_RUN); \
		echo "linearity-check: no seeds, run the 30 samples or give SEEDS" >&2; exit 1; }
	@test -z "$(word 4,$(SEEDS))" || { echo "linearity-check: at most three seeds" >&2; exit 1; }
	@test -f $(SWEEP_TT) || { echo "linearity-check: no sweep at $(SWEEP_TT), run make sweep or give SWEEP_TT" >&2; \
		exit 1; }
	$(SIM) linearity --corner tt --samples $(LAST_SEED) $(FULL_AT) -j $(JOBS) --out $(CHECK_OUT)/samples
	@for seed in $(SEEDS); do \
		run=$$(ls -d $(CHECK_OUT)/samples/spec/linearity/tt*_sample_$$seed) || exit 1; \
		last=$$(ls -d $(LINEARITY_RUN)/tt*_sample_$$seed) || exit 1; \
		cmp -s $$run/taps.txt $$last/taps.txt && cmp -s $$run/loop.txt $$last/loop.txt || { \
			echo "linearity-check: sample $$seed drew otherwise than in $$last" >&2; exit 1; }; \
		$(PYTHON) -m jerstat.composite $$run/taps.txt $$run/loop.txt --full $$run/full.txt \
			> $(CHECK_OUT)/sample_$$seed.txt || exit 1; \
		echo "sample $$seed, the fixture through every tap ($$run)"; grep ' = ' $(CHECK_OUT)/sample_$$seed.txt; \
	done
	$(SIM) linearity --corner tt --samples 0 --out $(CHECK_OUT)/nominal
	$(PYTHON) -m jerstat.composite $(NOMINAL)/taps.txt $(NOMINAL)/loop.txt --sweep $(SWEEP_TT) > $(CHECK_OUT)/nominal.txt
	@echo "nominal against the whole circuit's sweep ($(SWEEP_TT))"; grep ' = ' $(CHECK_OUT)/nominal.txt

# INL of the Verilog-A model over mismatch draws of the string units and both pair offsets, outside CI
DRAWS ?= 1000
SEED ?= 1
model-inl:
	$(PYTHON) -m jerstat.model_inl --draws $(DRAWS) --seed $(SEED) --jobs 2 --out build/model_inl

# one bench at one corner while designing: make bench BENCH=settle CORNER=ss_hot
bench: $(LAYOUTS)
	$(SIM) $(BENCH) --corner $(CORNER)

# the sequencer's Icarus benches, and its OpenROAD flow at the slow and fast corners
# The flow takes NUM_CORES from the environment, else every core.
seq:
	$(SIM) seq

flow:
	$(SIM) flow

pytest:
	$(PYTHON) -m pytest -q

# the drawn blocks, each from its gdstk script into build/gds
layout: $(LAYOUTS)

build/gds/ota.gds: layout/ota.py layout/kit.py
	$(PYTHON) layout/ota.py

build/gds/dac.gds: layout/dac.py layout/kit.py scripts/gen_arrays.py
	$(PYTHON) layout/dac.py

# the drawn blocks' own configurations first, because they take minutes and the macro's takes hours
signoff: $(LAYOUTS)
	signoff run signoff/ota.toml
	signoff run signoff/dac.toml
	signoff run $(CONFIG)

# each block's shortest bench at the crossings outside CI, then the sweep at ff, 1.62 V, 125 C
# for the load row; the table goes to doc/crossings.md
CROSSINGS := ff_hot_low_vdd,ff_cold_high_vdd,ss_cold_low_rc,ff_hot_high_rc
# A missed row must not stop the rest, so the table shows every figure and marks the misses.
crossings: $(LAYOUTS)
	-signoff sim crossings/crossings.toml settle stability startup --corner $(CROSSINGS) \
		--samples 0 -j 8 --out build/crossings/benches
	-signoff sim crossings/ota.toml cmsweep --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/ota
	-signoff sim crossings/dac.toml core --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/dac
	-signoff sim crossings/crossings.toml sweep --corner ff_hot_low_vdd --samples 0 --out build/crossings/sweep
	$(PYTHON) scripts/crossings_table.py build/crossings/benches build/crossings/ota build/crossings/dac \
		build/crossings/sweep \
		--run "make crossings at commit $$(git rev-parse --short HEAD), the OTA and the DAC core extracted and every other block a schematic" \
		> doc/crossings.md

# the datasheet's curves, outside CI: each plot bench at its corner into build/plots/BENCH/CORNER,
# then the PNGs in doc/ and the figures behind them in build/plots/summary.txt.
# A run is redone only when its deck or the circuit changes. make -j2 plots runs two at once.
PLOTS := build/plots
PLOT_SIM := signoff sim plots/plots.toml
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
STEP_CORNER ?= ss_hot
LOOP_CORNER ?= ss_cold
NOISE_CORNERS ?= tt ff_hot
SUPPLY_CORNERS ?= tt ff_hot
PLOT_RUNS := sweep/tt step/$(STEP_CORNER) loop_gain/$(LOOP_CORNER) electrode/tt $(NOISE_CORNERS:%=noise_density/%) \
	$(SUPPLY_CORNERS:%=supply/%)
CIRCUIT := $(wildcard spice/*.spice layout/*.py) signoff/jerstat.toml plots/plots.toml
SWEEP_BENCH := benches/sweep.sp jerstat/sweep.py jerstat/model_fit.py model/jerstat.va
deck_of = $(if $(filter sweep,$(1)),$(SWEEP_BENCH),plots/$(1).sp)

plots: $(PLOT_RUNS:%=$(PLOTS)/%/done) doc/ota_layout.png
	$(PYTHON) -m jerstat.linearity $(PLOTS)/sweep/tt/spec/sweep/tt/sweep.txt --table $(PLOTS)/linearity_tt.csv
	$(PYTHON) scripts/plot_linearity.py $(PLOTS)/linearity_tt.csv doc/linearity_tt.png
	$(PYTHON) scripts/plot_datasheet.py --sweep $(PLOTS)/sweep/tt --step $(PLOTS)/step/$(STEP_CORNER) \
		--loop-gain $(PLOTS)/loop_gain/$(LOOP_CORNER) --electrode $(PLOTS)/electrode/tt \
		--noise $(NOISE_CORNERS:%=$(PLOTS)/noise_density/%) --doc doc --summary $(PLOTS)/summary.txt \
		--run "make plots at commit $$(git rev-parse --short HEAD)"
	grep -H -E '^(idle_ma|i_peak|q_fast|q_total)' $(SUPPLY_CORNERS:%=$(PLOTS)/supply/%/spec/supply/*/run.log) >> $(PLOTS)/summary.txt
	@cat $(PLOTS)/summary.txt

# signoff sim empties its --out folder first, so the stamp is written after it
.SECONDEXPANSION:
$(PLOTS)/%/done: $$(call deck_of,$$(firstword $$(subst /, ,$$*))) $(CIRCUIT) | $(LAYOUTS)
	$(PLOT_SIM) $(firstword $(subst /, ,$*)) --corner $(lastword $(subst /, ,$*)) --samples 0 --out $(PLOTS)/$*
	touch $@

doc/ota_layout.png: layout/ota.py layout/kit.py scripts/plot_layout.py | build/gds/ota.gds
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/gds/ota.gds $@

# the tests that CI runs
test: pytest signoff

clean:
	rm -rf build
