# apptia: make runs the typical channel, make test is what CI runs

VENV := build/venv
PY := $(VENV)/bin/python
SIGNOFF := PATH=$(abspath $(VENV))/bin:$$PATH signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup gmid typical test pytest signoff pending plots crossings model-runs quad-drawn layout layout-plot clean

all: typical

setup: $(VENV)/.ready

$(VENV)/.ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet pytest numpy matplotlib
	touch $@

gmid: setup
	$(PY) -m apptia.gmid --out build/gmid

# typical channel: bandwidth and eye at tt
typical: setup layout
	$(SIGNOFF) sim signoff/apptia.toml ac --corner tt
	$(SIGNOFF) sim signoff/apptia.toml eye --corner tt
	@echo
	@cat build/signoff/apptia.sim.ac/spec/table.md build/signoff/apptia.sim.eye/spec/table.md

# datasheet plots, committed under doc/plots
# The photodiode sweep comes from the model runs.
MODEL_RUNS := build/model_runs/pd_sweep.csv
PLOT_JOBS := 4

# A missed row makes signoff sim exit 1, and the plots show misses as they are, so the lane
# runs' status is ignored. apptia.plots fails on any run that left no waveform or figures.
plots: setup gmid layout-plot model-runs
	-$(SIGNOFF) sim signoff/apptia.toml ac -j $(PLOT_JOBS)
	-$(SIGNOFF) sim signoff/apptia.toml noise -j $(PLOT_JOBS)
	-$(SIGNOFF) sim signoff/apptia.toml eye -j $(PLOT_JOBS)
	$(SIGNOFF) sim signoff/apptia_levels.toml power --corner tt
	$(PY) -m apptia.plots --out doc/plots --pd-sweep $(MODEL_RUNS)
	cp build/gmid/gmid_tt.png doc/plots/gmid_tt.png

# drawn cells, from the kit's PCells
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN := cgff_core pa_stage1

layout:
	mkdir -p build/gds
	for cell in $(DRAWN); do $(KLAYOUT) -rd gds=build/gds/$$cell.gds -r layout/$$cell.py || exit 1; done

layout-plot:
	mkdir -p build/gds
	for cell in $(DRAWN); do $(KLAYOUT) -rd gds=build/gds/$$cell.gds -rd png=doc/plots/layout_$$cell.png -r layout/$$cell.py || exit 1; done

# each block's shortest bench at the crossings, outside CI, into doc/crossings.md
crossings: setup layout
	PATH=$(abspath $(VENV))/bin:$$PATH $(PY) -m apptia.crossings

# PRBS15 eye and photodiode sweep on the model at every corner, outside CI, into doc/model_runs.md
model-runs: setup layout
	$(SIGNOFF) sim signoff/apptia.toml model -j 4
	$(PY) -m apptia.model_runs -j 4

# the four-lane crosstalk benches with cgff_core and pa_stage1 extracted, outside CI
# (over ten minutes a corner), recorded in doc/quad.md
quad-drawn: setup layout
	$(SIGNOFF) sim quad/apptia_quad_drawn.toml crosstalk_ac -j 4
	$(SIGNOFF) sim quad/apptia_quad_drawn.toml crosstalk_eye -j 2

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: gmid pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
