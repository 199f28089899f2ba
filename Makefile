# uxio-twin: set-up, main job and tests. PDK_ROOT must point at the folder holding sky130A.
# Everything runs from this checkout's own .venv, so a second checkout never writes into the first.
PY ?= python3
CONFIG ?= default
FORM ?= short
VENV := .venv
UXIO := $(VENV)/bin/uxio
VPY := $(VENV)/bin/python

.PHONY: install tools views datasheet datasheet-full publish test check release clean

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

# Full forms (every corner x VDD x temperature, MC >= 200) on the schematic, then the sign-off
# of every laid-out block (its benches again on the extracted netlist, full form), then the
# datasheets are published into datasheets/ with both columns.
datasheet-full: views
	$(UXIO) char all --full --config $(CONFIG)
	$(UXIO) signoff all --full --config $(CONFIG)
	$(UXIO) publish all --config $(CONFIG)
	$(UXIO) check --config $(CONFIG)

# Datasheets from the results already in build/ (no simulation).
publish: $(VENV)/.installed
	$(UXIO) publish all --config $(CONFIG)

test: $(VENV)/.installed
	$(VPY) -m pytest -q -p no:cacheprovider --durations=15

check: $(VENV)/.installed
	$(UXIO) check --config $(CONFIG)

# A git tag vX.Y (VERSION=vX.Y, default the next minor), cut only when no figure is open in any
# configuration with full-form results (make datasheet-full CONFIG=each); refused with the list.
release: $(VENV)/.installed
	$(UXIO) release $(if $(VERSION),--version $(VERSION))

clean:
	rm -rf build
