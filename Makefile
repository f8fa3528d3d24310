PYTHON ?= python3
CORNER ?= tt
EXTRACTED ?= 0
STOP ?= 1.2e-6
CONFIG := signoff/waimea.toml
DEPS := build/.deps
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN := build/signoff/waimea
DIVIDER_RUN := build/signoff/cml_div2
CORE_RUN := build/signoff/vco

.PHONY: loop loop-two-run loop-study vco model plant-cases phase-noise-plot logic flow test signoff deps crossings layout layout-plot datasheet

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

deps: $(DEPS)

# EXTRACTED=0 simulates every block from its schematic; EXTRACTED=1 takes the divide-by-two and the VCO core from their layouts.
loop: $(DEPS) layout
	@$(PYTHON) -m waimea.corners $(CORNER)
	WAIMEA_LOOP_STOP=$(STOP) signoff sim $(CONFIG) loop_whole --corner $(CORNER) $(if $(filter 0,$(EXTRACTED)),--schematic,)

loop-two-run: $(DEPS) layout
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The settling run's step control: every setting of the convergence study at a corner (hours of CPU).
loop-study: $(DEPS) layout
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) loop_study --corner $(CORNER)

vco: $(DEPS) layout
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) vco --corner $(CORNER)

model: $(DEPS) layout
	@$(PYTHON) -m waimea.corners $(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The model bench's plant command measures every block at the corner, writes the plant beside its log and
# stops before the figures; these copies are generated files, and each names its run.
# signoff sim reports the model's rows as not measured, since the plant command stops before them, so each
# corner is judged by the command's own last line.
PLANT_RUN := build/signoff/waimea.sim.model/spec/model
plant-cases: $(DEPS) layout
	@for corner in tt ss ff; do \
		WAIMEA_MODEL_COMMAND=plant signoff sim $(CONFIG) model --corner $$corner; \
		tail -n 1 $(PLANT_RUN)/$$corner/command.log | grep -q '^cpu_s = ' || exit 1; \
		cp $(PLANT_RUN)/$$corner/plant_$$corner.json tests/cases/ || exit 1; \
	done

# The plot is a generated file: the model bench's estimate at tt, drawn by waimea/noise_plot.py.
phase-noise-plot: $(DEPS) layout
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m waimea.noise_plot build/signoff/waimea.sim.model/spec/model/tt/phase_noise_tt.json

logic: $(DEPS)
	$(PYTHON) -m waimea.logic --jobs 2

flow:
	$(PYTHON) -m waimea.flow

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) layout
	signoff run signoff/cml_div2.toml
	signoff run signoff/vco.toml
	signoff run $(CONFIG)

crossings: $(DEPS) layout
	$(PYTHON) -m waimea.crossings $(BENCHES)

layout:
	$(LAYOUT_PYTHON) layout/cml_div2.py
	$(LAYOUT_PYTHON) layout/vco.py

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py cml_div2
	$(LAYOUT_PYTHON) layout/plot.py vco

# DATASHEET
# A sign-off run starts only when its report is missing. signoff's report holds no commit and no date,
# so both are recorded beside it; the run is recorded even when its verdict fails, and the datasheet says so.
RECORD_RUN = started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); commit=$$(git rev-parse HEAD); \
	dirty=$$(git status --porcelain --untracked-files=no | wc -l); \
	signoff run $(1); \
	$(PYTHON) -m waimea.datasheet record $(2) --commit $$commit --dirty $$dirty --started $$started

$(DIVIDER_RUN)/report.json: | $(DEPS)
	$(LAYOUT_PYTHON) layout/cml_div2.py
	$(call RECORD_RUN,signoff/cml_div2.toml,$(DIVIDER_RUN))

$(CORE_RUN)/report.json: | $(DEPS)
	$(LAYOUT_PYTHON) layout/vco.py
	$(call RECORD_RUN,signoff/vco.toml,$(CORE_RUN))

$(RUN)/report.json: | $(DEPS)
	$(LAYOUT_PYTHON) layout/cml_div2.py
	$(LAYOUT_PYTHON) layout/vco.py
	$(call RECORD_RUN,$(CONFIG),$(RUN))

datasheet: $(DEPS) $(DIVIDER_RUN)/report.json $(CORE_RUN)/report.json $(RUN)/report.json
	$(PYTHON) -m waimea.datasheet build
