PYTHON ?= python3
CORNER ?= tt
EXTRACTED ?= 0
CONFIG := signoff/waimea.toml
DEPS := build/.deps
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: loop loop-two-run vco model plant-cases logic test signoff deps crossings layout layout-plot

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

deps: $(DEPS)

loop: $(DEPS)
	@$(PYTHON) -m waimea.corners $(CORNER)
	@if [ "$(EXTRACTED)" != "0" ]; then \
		echo "EXTRACTED=1: the divide-by-two has no layout yet, so there is no extracted netlist to run" >&2; exit 2; fi
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

loop-two-run: $(DEPS)
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco: $(DEPS)
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) vco --corner $(CORNER)

model: $(DEPS)
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The model bench writes the plant of its corner beside its log; these copies are generated files.
plant-cases: $(DEPS)
	@for corner in tt ss ff; do \
		signoff sim $(CONFIG) model --corner $$corner || exit 1; \
		cp build/signoff/waimea.sim.model/spec/model/$$corner/plant_$$corner.json tests/cases/ || exit 1; \
	done

logic: $(DEPS)
	$(PYTHON) -m waimea.logic --jobs 2

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS)
	signoff run $(CONFIG)

crossings: $(DEPS)
	$(PYTHON) -m waimea.crossings $(BENCHES)

layout:
	$(LAYOUT_PYTHON) layout/cml_div2.py

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py
