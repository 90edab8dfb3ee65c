# luslatch: `make` builds the netlists and the layout from the design point; `make test` is what CI runs.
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

# The extracted netlist that the clock-energy hand check reads (signoff's own extraction).
extract: build
	signoff extract signoff/luslatch.toml comparator

# The unit tests, then the whole sign-off run; either failing fails the target.
test: build extract unit signoff

unit: venv extract
	$(PY) -m pytest -q

signoff: build
	signoff run signoff/luslatch.toml

clean:
	rm -rf build
