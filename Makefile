# uxio-twin: set-up, main job and tests. PDK_ROOT must point at the folder holding sky130A.
# Everything runs from this checkout's own .venv, so a second checkout never writes into the first.
PY ?= python3
CONFIG ?= default
FORM ?= short
VENV := .venv
UXIO := $(VENV)/bin/uxio
VPY := $(VENV)/bin/python

.PHONY: install tools views datasheet datasheet-full test check release clean

# The venv is built once; make re-runs pip only when the requirements change.
$(VENV)/.installed: requirements.txt pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q -r requirements.txt
	$(VPY) -m pip install -q --no-deps -e .
	touch $@

install: $(VENV)/.installed
	$(UXIO) doctor

tools: $(VENV)/.installed
	$(UXIO) doctor

views: $(VENV)/.installed
	$(UXIO) views --config $(CONFIG)

# Main job: views, the short characterization of every block, then the spec check.
datasheet: views
	$(UXIO) char all --$(FORM) --config $(CONFIG)
	$(UXIO) check --config $(CONFIG)

# Full forms (every corner x VDD x temperature, MC >= 200), published into datasheets/.
datasheet-full: views
	$(UXIO) char all --full --publish --config $(CONFIG)
	$(UXIO) check --config $(CONFIG)

test: $(VENV)/.installed
	$(VPY) -m pytest -q -p no:cacheprovider --durations=15

check: $(VENV)/.installed
	$(UXIO) check --config $(CONFIG)

clean:
	rm -rf build
