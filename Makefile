PYTHON ?= python3.11
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
TOOL := $(PY) -m bocage_gmid
SIGNOFF ?= signoff
CONFIG := signoff/csa_channel.toml
CELLS := csa_amp csa_fb shaper csa_reference shaper_reference front

LUT_CONFIG := design/luts.toml
LUTS := build/luts/.built

.PHONY: all venv luts check-luts calibrate plan check-plan netlists layout signoff bench-times test lock clean

all: luts check-luts calibrate plan netlists layout signoff

# ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e .
	touch $@

venv: $(VENV)/.installed

# LOOKUP TABLES
luts: $(LUTS)

$(LUTS): $(LUT_CONFIG) design/switches.toml bocage_gmid/lut.py bocage_gmid/switches.py bocage_gmid/table.py \
		$(VENV)/.installed
	$(TOOL) lut --config $(LUT_CONFIG) --out build/luts --work build/luts/work
	$(TOOL) lut-plots --config $(LUT_CONFIG) --luts build/luts --corner tt
	$(TOOL) switches --config design/switches.toml --out build/luts --work build/luts/work
	touch $@

check-luts: luts
	$(TOOL) check --config $(LUT_CONFIG) --luts build/luts --report build/reports/lut_checks.md

# CALIBRATION
# The tables are not a prerequisite, so that a copy of the project never rebuilds them; a missing table fails.
calibrate: venv
	$(TOOL) calibrate --config design/calibration.toml --luts build/luts --work build/calibration \
		--report build/reports/calibration.md --csv build/reports/calibration.csv --pending signoff/pending

# DESIGN PLAN
# Like the calibration, the plan fails on a missing table instead of rebuilding the tables.
plan: venv
	$(TOOL) plan --config design/plan.toml --luts build/luts --out build/plan --sizes design/sizes.json

check-plan: venv
	$(TOOL) plan --config design/plan.toml --luts build/luts --out build/plan --sizes build/plan/sizes.json
	cmp design/sizes.json build/plan/sizes.json

# VIEWS
netlists: venv
	$(TOOL) netlists --sizes design/sizes.json --templates templates --out build/cells

layout: venv
	$(TOOL) layout --sizes design/sizes.json --out build/layout $(CELLS)

# SIGN-OFF
signoff: netlists layout
	$(SIGNOFF) run $(CONFIG)

# CPU time of the benches and of the faults stage in the last sign-off run
bench-times: venv
	$(TOOL) bench-times --signoff build/signoff/csa_channel

# TESTS
test: venv netlists luts
	$(PY) -m pytest -q tests

# LOCKED COPIES
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
