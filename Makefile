PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/comparator.toml

.PHONY: all venv build cells noise extract dstr test unit signoff clean

all: build noise

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/.installed

build: venv
	$(PY) -m luslatch.cli build $(DESIGN) --out build

# the committed schematics, written again from the design point
cells: build
	cp build/netlist/comparator.spice build/netlist/clockgen.spice build/netlist/comparator_top.spice cells/

# noise sources of the noise bench, from the kit's .noise of every device (about a minute)
noise: build
	$(PY) -m luslatch.cli noise $(DESIGN) --out build

# extracted netlists for the hand checks and the wiring report
extract: build
	signoff extract signoff/luslatch.toml comparator comparator_top
	$(PY) -m luslatch.cli wiring build/extracted/comparator_top.spice --prefix xc_

# the extracted top cell's dSTR at every corner, written into the design point (about a minute)
dstr: build
	$(PY) -m luslatch.cli dstr $(DESIGN)

# the build, then the unit tests and the whole signoff run side by side, so that the unit tests run
# beside the noise bench, the longest run; each target's output comes out whole (Budget)
test:
	$(MAKE) --no-print-directory -j2 --output-sync=target unit signoff

unit: venv noise extract
	$(PY) -m pytest -q

signoff: build noise
	signoff run signoff/luslatch.toml

clean:
	rm -rf build
