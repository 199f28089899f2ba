# uxio-twin: set-up, main job and tests. PDK_ROOT must point at the folder holding sky130A.
PY ?= python3
CONFIG ?= default
FORM ?= short

.PHONY: install tools views datasheet datasheet-full test check clean

install:
	$(PY) -m pip install -q -r requirements.txt
	$(PY) -m pip install -q -e .
	uxio doctor

tools:
	uxio doctor

views: install
	uxio views --config $(CONFIG)

# Main job: views, the short characterization of every block, then the spec check.
datasheet: views
	uxio char all --$(FORM) --config $(CONFIG)
	uxio check --config $(CONFIG)

# Full forms (every corner x VDD x temperature, MC >= 200), published into datasheets/.
datasheet-full: views
	uxio char all --full --publish --config $(CONFIG)
	uxio check --config $(CONFIG)

test: install
	$(PY) -m pytest -q

check:
	uxio check --config $(CONFIG)

clean:
	rm -rf build
