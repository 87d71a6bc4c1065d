PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/floquad.toml
# the drawn input stage first, then the macro on its extraction
CONFIGS := signoff/floquad_input.toml $(CONFIG)
# the layout scripts need the klayout module, which the EDA install's own Python carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
JOBS ?= 3

.PHONY: sim test layout check plots model sweep sweep-rows sweep-wakeup sweep-short-pd

# the whole macro at tt through the function testbench, on the extracted input stage
sim: layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# the drawn input stage, rebuilt on every call as it takes about a second
layout:
	$(LAYOUT_PYTHON) layout/floquad_input.py build/layout/floquad_input.gds

check: test layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# figures of the documents, from the tt runs of the ac, function and offset testbenches, from the
# model runs that `make model` leaves in build/model, and from the layout
plots: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --out build/plots/offset -j $(JOBS)
	OMP_NUM_THREADS=1 $(PYTHON) doc/plots.py
	$(LAYOUT_PYTHON) layout/plot.py build/layout/floquad_input.gds doc/floquad_input_layout.png

# the error model at tt and over 20 mismatch seeds, then the figures beyond the transistor benches' reach;
# numpy stays on one thread, as the many small solves of the responses run slower on more
# a missed row still leaves every run's model.json, so the records are drawn before make fails
model: layout
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model/tt || status=1; \
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 20 --out build/model/seeds -j $(JOBS) || status=1; \
	OMP_NUM_THREADS=1 $(PYTHON) model/records.py && exit $$status

# the project's own rows on benches of their own, recovery and range, at every corner and (incm, vocm) point,
# outside CI, which runs them only where this sweep finds them worst; then the wake-up over 30 mismatch seeds
# at the slow corners, and the wake-up after a short power-down at every corner, point and length, then over 10
# mismatch seeds after 150 ns. gain_error and class_ab_idle share the runs of the bandwidth and function rows, which
# cover every corner and point in CI already.
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
SWEEP_POINTS := --at incm=0.7,1.2 --at vocm=0.8,1.0

sweep: sweep-rows sweep-wakeup sweep-short-pd

sweep-rows: layout
	$(SIGNOFF) sim $(CONFIG) recovery --corner $(SWEEP_CORNERS) $(SWEEP_POINTS) -j $(JOBS) --out build/sweep/recovery
	$(SIGNOFF) sim $(CONFIG) range --corner $(SWEEP_CORNERS) $(SWEEP_POINTS) -j $(JOBS) --out build/sweep/range

sweep-wakeup: layout
	$(SIGNOFF) sim $(CONFIG) wakeup --corner ss_hot,ss_cold $(SWEEP_POINTS) --samples 30 -j $(JOBS) --out build/sweep/wakeup_mismatch

sweep-short-pd: layout
	$(SIGNOFF) sim $(CONFIG) short_pd --corner $(SWEEP_CORNERS) $(SWEEP_POINTS) --at pd_ns=50,150,400,700 -j $(JOBS) --out build/sweep/short_pd
	$(SIGNOFF) sim $(CONFIG) short_pd --corner $(SWEEP_CORNERS) --at incm=0.7,1.2 --at vocm=0.8 --at pd_ns=150 --samples 10 -j $(JOBS) --out build/sweep/short_pd_mismatch
