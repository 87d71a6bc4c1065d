PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/floquad.toml
# the drawn input stage first, then the macro on its extraction
CONFIGS := signoff/floquad_input.toml $(CONFIG)
# the layout scripts need the klayout module, which the EDA install's own Python carries
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: sim test layout check plots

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

# figures of the documents, from the tt runs of the ac and function testbenches and from the layout
plots: layout
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	$(PYTHON) doc/plots.py
	$(LAYOUT_PYTHON) layout/plot.py build/layout/floquad_input.gds doc/floquad_input_layout.png
