# ------------------------------------------------------------------------------------------------
# Makefile  build, check and sign off the sursig stage
# ------------------------------------------------------------------------------------------------
VENV    := .venv
PYTHON  := $(VENV)/bin/python
# The tree's own sources come first, so that a patched copy runs its own code.
RUN     := PYTHONPATH=$(CURDIR) $(PYTHON)
SURSIG  := $(RUN) -m sursig.cli
PARAMS  := specs/ota.toml
CLASS_A := specs/ota_class_a.toml
CELLS   := ota bias cmfb

NETLISTS := $(CELLS:%=netlists/%.spice) netlists/network.spice netlists/ota_class_a.spice
GDS      := $(CELLS:%=build/gds/%.gds) build/gds/ota_class_a.gds
SOURCES  := $(shell find sursig -name '*.py') pyproject.toml

.PHONY: design venv size netlist gds signoff pvt startup corners parasitics test check-guard check-prediction clean

# ---- environment ----
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ---- sizing: specs/ota.toml and doc/sizing.rst from the specification ----
size: | venv
	$(SURSIG) size

# ---- generated views ----
# make netlist refreshes the committed schematics; checks build fresh ones under build/ and
# signoff compares the two, so a stale committed netlist fails the run.
netlist: $(NETLISTS)

# The class-A form is drawn and checked beside the chosen class-AB OTA.
$(NETLISTS) &: $(PARAMS) $(CLASS_A) $(SOURCES) | venv
	$(SURSIG) netlist --params $(PARAMS) --out netlists
	$(SURSIG) netlist --params $(CLASS_A) --name ota_class_a --out netlists

build/netlists/.built: $(PARAMS) $(CLASS_A) $(SOURCES) | venv
	$(SURSIG) netlist --params $(PARAMS) --out build/netlists
	$(SURSIG) netlist --params $(CLASS_A) --name ota_class_a --out build/netlists
	touch $@

gds: $(GDS)

$(GDS) &: $(PARAMS) $(CLASS_A) $(SOURCES) | venv
	$(SURSIG) layout --params $(PARAMS) --out build/gds
	$(SURSIG) layout --params $(CLASS_A) --name ota_class_a --out build/gds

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

# The last section of doc/sizing.rst: the drawn OTA's wiring at the nets the sizing counts.
parasitics: gds | venv
	signoff extract signoff/mdac.toml ota
	$(RUN) -m sursig.views.parasitics build/extracted/ota.spice --out doc/parasitics.rst

# The start-up from a supply ramp runs on the schematic: on the extracted netlists ngspice
# advanced about 3.6 ns in 4 minutes from zero state.
startup: build/netlists/.built | venv
	signoff sim signoff/startup.toml ota_startup --corner ss_m40 --schematic
	mkdir -p build/startup && cp -r build/signoff/startup.sim.ota_startup/spec build/startup/
	signoff sim signoff/startup.toml ota_startup --corner ff_85 --schematic
	cp -r build/signoff/startup.sim.ota_startup/spec build/startup/

corners: pvt startup
	$(RUN) -m sursig.views.corners build/signoff/mdac_pvt --startup build/startup --out doc/corners.rst

# Tests run in one worker process a core, each test in a folder of its own.
test: build/netlists/.built gds
	mkdir -p build/ci
	$(RUN) -m pytest -q -n auto --junitxml=build/ci/pytest.xml
	signoff run signoff/mdac.toml

clean:
	rm -rf build
