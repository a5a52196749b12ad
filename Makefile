# ------------------------------------------------------------------------------------------------
# Makefile  build, check and sign off the sursig stage
# ------------------------------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
# The tree's own sources come first, so that a patched copy runs its own code.
RUN     := PYTHONPATH=$(CURDIR) $(PYTHON)
SURSIG  := $(RUN) -m sursig.cli
PARAMS  := specs/ota.toml
CELLS   := ota bias

NETLISTS := $(CELLS:%=netlists/%.spice) netlists/network.spice
GDS      := $(CELLS:%=build/gds/%.gds)
SOURCES  := $(shell find sursig -name '*.py') pyproject.toml

.PHONY: design venv size netlist gds signoff pvt corners test check-guard check-prediction clean

# ---- environment ----
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ---- sizing: specs/ota.toml and doc/sizing.rst from the specification ----
size: | venv
	$(SURSIG) size

# ---- generated views ----
# make netlist refreshes the committed schematics; checks build fresh ones under build/ and
# signoff compares the two, so a stale committed netlist fails the run.
netlist: $(NETLISTS)

$(NETLISTS) &: $(PARAMS) $(SOURCES) | venv
	$(SURSIG) netlist --params $(PARAMS) --out netlists

build/netlists/.built: $(PARAMS) $(SOURCES) | venv
	$(SURSIG) netlist --params $(PARAMS) --out build/netlists
	touch $@

gds: $(GDS)

$(GDS) &: $(PARAMS) $(SOURCES) | venv
	$(SURSIG) layout --params $(PARAMS) --out build/gds

# ---- gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt at tt_27, ss_85, ff_85 and ss_m40 ----
.PHONY: tables
tables: | venv
	$(SURSIG) tables

# ---- the main job: the OTA through extraction and its bench at tt_27 ----
design: size
	$(MAKE) netlist build/netlists/.built gds
	signoff run signoff/mdac.toml --only drc,lvs,pex
	signoff sim signoff/mdac.toml ota_ac --corner tt_27

# ---- checks ----
check-guard: build/gds/ota.gds | venv
	$(RUN) -m sursig.checks.guard build/gds/ota.gds --top ota --guarded ota_input_pair

check-prediction: | venv
	$(RUN) -m sursig.checks.prediction

signoff: build/netlists/.built gds
	signoff run signoff/mdac.toml

pvt: build/netlists/.built gds
	signoff run signoff/mdac_pvt.toml

corners: pvt
	$(RUN) -m sursig.views.corners build/signoff/mdac_pvt --out doc/corners.rst

test: build/netlists/.built gds
	$(RUN) -m pytest -q
	signoff run signoff/mdac.toml

clean:
	rm -rf build
