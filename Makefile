PYTHON ?= python3
DESIGN = designs/sar8.toml
SIZING = build/sar8/sizing.json

.PHONY: all sizing netlists layouts signoff test clean

all: signoff

sizing: $(SIZING)

$(SIZING): $(DESIGN) $(wildcard csar/*.py csar/sizing/*.py csar/data/*.csv)
	$(PYTHON) -m csar size $(DESIGN) --out $@

netlists: $(SIZING)
	$(PYTHON) -m csar netlist --sizing $(SIZING) --out build/cells/comparator.spice

layouts: $(SIZING)
	$(PYTHON) -m csar layout --sizing $(SIZING) --out build/gds/comparator.gds

signoff: netlists layouts
	signoff run signoff/sar8.toml

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
