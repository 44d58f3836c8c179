# Truslew: sizing, netlists, layout and sign-off of the Miller OTA

export PDK := ihp-sg13g2
PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed

.PHONY: all test tables size netlist layout parasitics benches floorplan signoff crossings slew-study slew-phases clean

JOBS ?= $(shell nproc)
TABLE_RUNS := $(foreach device,sg13_hv_nmos sg13_hv_pmos,$(foreach corner,tt ss ff sf fs,$(device)_$(corner)))
# the extracted netlist's devices, for predictions with parasitics, at the same corners
POST_RUNS := $(TABLE_RUNS)
TABLES := $(TABLE_RUNS:%=build/tables/%/table.npy) $(POST_RUNS:%=build/tables/post/%/table.npy)
BENCHES := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))

all: tables size netlist layout parasitics benches signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

test: $(STAMP) tables passives benches
	$(BIN)/python -m pytest -v

tables:
	@start=$$(date +%s); $(MAKE) --no-print-directory -j $(JOBS) $(TABLES) && echo "tables: $$(( $$(date +%s) - start )) s"

build/tables/post/%/table.npy: tables/sweep.sp tables/run.sh truslew/spice.py | $(STAMP)
	bash tables/run.sh $* post

build/tables/%/table.npy: tables/sweep.sp tables/run.sh truslew/spice.py | $(STAMP)
	bash tables/run.sh $*

.PHONY: passives
passives: build/passives/fit.txt

build/passives/fit.txt: tables/passives.sp truslew/passives.py | $(STAMP)
	@start=$$(date +%s); $(BIN)/python -m truslew.passives --out build/passives && echo "passives: $$(( $$(date +%s) - start )) s"

# the search once more, for sign-off to hold build/sizer/sizing.toml equal to the committed one
size: tables passives
	$(BIN)/truslew size --out build/sizer

netlist: $(STAMP)
	$(BIN)/python -m truslew.render --out build/ota

layout: $(STAMP)
	$(BIN)/python -m truslew.layout --out build/ota

# the wiring of the extracted layout, for sign-off to hold design/ota/parasitics.toml equal to it
parasitics: layout
	signoff extract signoff/ota.toml ota
	$(BIN)/truslew parasitics --out build/parasitics/parasitics.toml

# doc/floorplan.png, committed, from the layout just built
floorplan: layout
	$(BIN)/python doc/floorplan.py build/ota/ota.gds --out doc/floorplan.png \
		--label "input pair=ota_pair" --label mirror=ota_mirror --label "bias row=ota_bias" \
		--label M6=ota_m6 --label "R_Z=rppd_*" --label "C_C=cap_cmim_*"

benches: $(BENCHES)

build/benches/%.spice: benches/%.sch design/ota/ota.sym | $(STAMP)
	$(BIN)/python -m truslew.schematic $< --symbols design/ota --out $@

signoff: netlist layout parasitics benches
	signoff run signoff/ota.toml

# every crossing of the corners that the specification's ranges allow, on the extracted
# netlist, outside CI; rewrites doc/crossings.csv and doc/crossings_table.rst
crossings: tables passives netlist layout parasitics benches
	$(BIN)/truslew crossings run --jobs $(JOBS)

# the slew model against the slew bench on the chosen sizing, the first cut, drawn
# sizings and three off-target variants; rewrites doc/slew_study.csv
slew-study: tables passives benches
	$(BIN)/python benches/slew_study.py --jobs $(JOBS)

# the phases of each slew edge with the OTA's devices metered: the chosen sizing
# into doc/slew_rise.png and doc/slew_fall.png, and the sizing of d8d9e53, whose
# rising edge stalls, into doc/slew_d8d9e53_rise.png and doc/slew_d8d9e53_fall.png
slew-phases: benches
	$(BIN)/python benches/slew_phases.py --out build/slew_phases/chosen
	mkdir -p build/d8d9e53
	git show d8d9e53:design/ota/ota.spice > build/d8d9e53/ota.spice
	$(BIN)/python benches/slew_phases.py --netlist build/d8d9e53/ota.spice --out build/slew_phases/d8d9e53 --prefix slew_d8d9e53

clean:
	rm -rf build
