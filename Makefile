# Truslew: sizing, netlists, layout and sign-off of the Miller OTA

export PDK := ihp-sg13g2
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all test tables netlist layout signoff clean

JOBS ?= $(shell nproc)
TABLE_RUNS := $(foreach device,sg13_hv_nmos sg13_hv_pmos,$(foreach corner,tt ss ff sf fs,$(device)_$(corner)))
TABLES := $(TABLE_RUNS:%=build/tables/%/table.dat)

all: tables netlist layout signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

test: $(STAMP) tables
	$(BIN)/python -m pytest -v

tables:
	@start=$$(date +%s); $(MAKE) --no-print-directory -j $(JOBS) $(TABLES) && echo "tables: $$(( $$(date +%s) - start )) s"

build/tables/%/table.dat: tables/sweep.sp tables/run.sh
	bash tables/run.sh $*

netlist: $(STAMP)
	$(BIN)/python -m truslew.render --out build/ota

layout: $(STAMP)
	$(BIN)/python -m truslew.layout.cells --out build/ota

signoff: netlist layout
	signoff run signoff/ota.toml

clean:
	rm -rf build
