# Truslew: sizing, netlists, layout and sign-off of the Miller OTA

export PDK := ihp-sg13g2
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all test netlist layout signoff clean

all: netlist layout signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

test: $(STAMP)
	$(BIN)/python -m pytest -v

netlist: $(STAMP)
	$(BIN)/python -m truslew.render --out build/ota

layout: $(STAMP)
	$(BIN)/python -m truslew.layout.cells --out build/ota

signoff: netlist layout
	signoff run signoff/ota.toml

clean:
	rm -rf build
