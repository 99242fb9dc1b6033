# keffaudit: characterise, write the models, sign off and report
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
LIBRARY := $(BUILD)/lib/keffaudit_plain_tt.lib
# every constraint of the six cells, judged outside CI
FULL := $(BUILD)/full/keffaudit_plain_tt.lib
FULL_SIGNOFF = signoff run signoff/keffaudit.toml -D library=$(FULL) -D characterised=$(FULL:.lib=.json) -D committed=liberty/full/keffaudit_plain_tt.lib -D scope=all
# what the models wait for; make sample sets it to the venv after its own characterisation
BUILT ?= characterise
# wall and CPU seconds of each stage, and with STAGE_REFERENCE set also in reference decks
STAGES := $(BUILD)/reports/stages.jsonl
STAGE_REFERENCE :=
STAGE = @$(PY) -m keffaudit.stages --record $(STAGES) $(if $(STAGE_REFERENCE),--reference $(STAGE_REFERENCE)) "$(2)" -- $(1)

.PHONY: all characterise audit ceff paths driver driver-draw signoff map report test ci sample full full-sample benchmark clean

all: report

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir -e .
	touch $@

characterise: $(VENV)/installed
	$(call STAGE,$(PY) -m keffaudit characterise --build $(BUILD) $(if $(STAGE_REFERENCE),--reference $(STAGE_REFERENCE)),characterise)

map: $(BUILT)
	$(call STAGE,$(PY) -m keffaudit.sta.mapping $(LIBRARY),yosys mapping)

ceff: $(BUILT)
	$(call STAGE,$(PY) -m keffaudit ceff --build $(BUILD),ceff)

# the playback bench in signoff finds the audit's decks in the cache
audit: $(BUILT)
	$(call STAGE,$(PY) -m keffaudit audit --build $(BUILD),audit)

# every OpenSTA calculator and our SDF on the fixed list, judged by the audit's ground truth
paths: audit
	$(call STAGE,$(PY) -m keffaudit paths --build $(BUILD),opensta paths)

# our driver model beside the Ceff lookup and OpenSTA's calculators on the fixed list
driver: paths
	$(call STAGE,$(PY) -m keffaudit driver --build $(BUILD) --paths $(BUILD)/reports/paths.csv,driver findings)

# the same on a draw of nets with other seeds and slews, outside CI
DRAW := --seeds 30001 30008 --slew-positions 1 4
driver-draw: $(BUILT)
	$(call STAGE,$(PY) -m keffaudit audit --build $(BUILD) $(DRAW) --variants ground_truth linear --output $(BUILD)/reports/audit_draw.csv,audit draw)
	$(call STAGE,$(PY) -m keffaudit driver --build $(BUILD) --audit $(BUILD)/reports/audit_draw.csv $(DRAW) --output $(BUILD)/reports/driver_draw.csv,driver draw)

signoff: $(BUILT) audit
	$(call STAGE,signoff run signoff/keffaudit.toml,signoff)

report: signoff map ceff paths driver
	$(call STAGE,$(PY) -m keffaudit report --build $(BUILD) --output $(BUILD)/reports/plain_tt.md,report)

# the whole library: every constraint group, its own bound and signoff
full: audit
	$(call STAGE,$(PY) -m keffaudit characterise --build $(BUILD) --constraints all --output $(FULL),characterise all)
	$(call STAGE,$(FULL_SIGNOFF),signoff all)

full-sample: audit
	$(call STAGE,$(PY) -m keffaudit characterise --build $(BUILD) --constraints all --output $(FULL),characterise all)
	mkdir -p liberty/full
	cp $(FULL) liberty/full/
	$(call STAGE,$(FULL_SIGNOFF),signoff all)

test: $(VENV)/installed
	$(PY) -m pytest -q

# cold cache, so every table comes from a fresh ngspice run
# every stage's CPU also in units of the benchmark's arc decks, run first on the same host
ci: STAGE_REFERENCE = $(BUILD)/reports/reference.json
ci: $(VENV)/installed
	rm -rf $(BUILD)/cache $(BUILD)/runs $(BUILD)/lib $(STAGES) $(STAGE_REFERENCE)
	$(call STAGE,$(PY) -m keffaudit benchmark arc --build $(BUILD)/benchmark --reference $(STAGE_REFERENCE),reference)
	$(MAKE) --no-print-directory report STAGE_REFERENCE=$(STAGE_REFERENCE)
	$(PY) -m keffaudit.stages --record $(STAGES) --table

# commit the built Liberty and report as the samples that signoff's rebuilt check compares;
# the Liberty is copied before signoff runs, because its rebuilt check compares the two
sample: $(VENV)/installed
	rm -rf $(BUILD)/cache $(BUILD)/runs $(BUILD)/lib
	$(MAKE) --no-print-directory characterise
	cp $(LIBRARY) liberty/
	$(MAKE) --no-print-directory report BUILT=$(VENV)/installed
	cp $(BUILD)/reports/plain_tt.md doc/reports/plain_tt.md
	cp $(BUILD)/reports/paths.md doc/reports/paths.md
	cp $(BUILD)/reports/driver.md doc/reports/driver.md

benchmark: $(VENV)/installed
	$(PY) -m keffaudit benchmark arc --build $(BUILD)/benchmark --reference $(BUILD)/benchmark/reference.json
	$(PY) -m keffaudit benchmark nets --build $(BUILD)/benchmark_nets
	$(PY) -m keffaudit benchmark reduction --build $(BUILD)/benchmark_nets
	$(PY) -m keffaudit benchmark ceff --build $(BUILD)/benchmark_nets
	$(PY) -m keffaudit benchmark audit --build $(BUILD)/benchmark_audit --reference $(BUILD)/benchmark/reference.json

clean:
	rm -rf $(BUILD)
