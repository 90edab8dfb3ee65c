PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
DESIGN := designs/comparator.toml

.PHONY: all venv build extract test unit signoff clean

all: build

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

venv: $(VENV)/.installed

build: venv
	$(PY) -m luslatch.cli build $(DESIGN) --out build

# extracted netlist for the clock-energy hand check
extract: build
	signoff extract signoff/luslatch.toml comparator

# unit tests, then the whole signoff run
test: build extract unit signoff

unit: venv extract
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/luslatch.toml

clean:
	rm -rf build
