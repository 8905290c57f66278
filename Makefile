SYSTEM_PYTHON ?= python3
VENV = build/venv
PYTHON = $(VENV)/bin/python
INSTALLED = $(VENV)/installed
DESIGN = designs/sar8.toml
# a Python with KLayout's module, for the own layout checks and their tests
PYTHON_EXE ?= $(shell command -v python3)
export PYTHON_EXE
SIZING = build/sar8/sizing.json

.PHONY: all venv sizing netlists layouts signoff comparator-long crossings test clean

all: signoff

# PYTHON ENVIRONMENT
# The stamp is written last, so an install that fails is tried again on the next run.
venv: $(INSTALLED)

$(INSTALLED): requirements.txt
	@echo "venv: $(VENV) from requirements.txt"
	@$(SYSTEM_PYTHON) -m venv --clear $(VENV) || { \
	  echo "make: $(SYSTEM_PYTHON) -m venv failed, Python 3.11 or later with its venv module is needed" >&2; exit 1; }
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt || { \
	  echo "make: pip could not install requirements.txt into $(VENV)" >&2; exit 1; }
	@touch $@

# BUILD
sizing: $(SIZING)

$(SIZING): $(INSTALLED) $(DESIGN) $(wildcard csar/*.py csar/sizing/*.py csar/netlist/*.py csar/data/*.csv)
	$(PYTHON) -m csar size $(DESIGN) --out $@

netlists: $(SIZING)
	$(PYTHON) -m csar netlist --sizing $(SIZING) --out build/cells/comparator.spice
	$(PYTHON) -m csar netlist --cell bootstrap --sizing $(SIZING) --out build/cells/bootstrap.spice
	$(PYTHON) -m csar netlist --cell track_hold --sizing $(SIZING) --out build/cells/track_hold.spice
	$(PYTHON) -m csar netlist --cell dac --sizing $(SIZING) --out build/cells/dac.spice

layouts: $(SIZING)
	$(PYTHON) -m csar layout --sizing $(SIZING) --out build/gds/comparator.gds
	$(PYTHON) -m csar layout --cell bootstrap --sizing $(SIZING) --out build/gds/bootstrap.gds
	$(PYTHON) -m csar layout --cell track_hold --sizing $(SIZING) --out build/gds/track_hold.gds
	$(PYTHON) -m csar layout --cell dac --sizing $(SIZING) --out build/gds/dac.gds

signoff: netlists layouts
	signoff run signoff/sar8.toml

# LONG FORM
# 1000-decision S-curves and the calibrated offset at more held common modes, on the
# extracted comparator at every corner and over the samples. CI does not run it.
comparator-long: netlists layouts
	CSAR_BENCH_FORM=long signoff sim signoff/sar8.toml comparator --out build/signoff/comparator-long

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

# CROSSINGS
# The shortest bench of each built block at the crossings of the specification's ranges,
# once outside CI. doc/crossings.rst holds the figures.
CROSSINGS = slow_cold,fast_hot_low,fast_cap_wcs,slow_cap_bcs

crossings: netlists layouts
	signoff sim signoff/crossings.toml comparator track_hold dac --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings
