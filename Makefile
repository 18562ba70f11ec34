# jerstat jobs

PYTHON ?= python3
CONFIG := signoff/jerstat.toml
CORNER ?= tt
SIM = signoff sim $(CONFIG)

.PHONY: all gmid sweep bench test pytest signoff clean

all: test

# gm/ID tables of the kit's devices at every corner, into build/gmid
gmid:
	$(PYTHON) scripts/gmid.py

# main job: the 256-code sweep at one corner, its figures and the DNL and INL plot
sweep:
	$(SIM) sweep --corner $(CORNER) --samples 0
	$(PYTHON) -m jerstat.linearity build/signoff/jerstat.sim.sweep/spec/sweep/$(CORNER)/sweep.txt \
		--table build/linearity_$(CORNER).csv
	$(PYTHON) scripts/plot_linearity.py build/linearity_$(CORNER).csv doc/linearity_$(CORNER).png

# one bench at one corner while designing: make bench BENCH=settle CORNER=ss_hot
bench:
	$(SIM) $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# the tests that CI runs
test: pytest signoff

clean:
	rm -rf build
