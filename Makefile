# BUILD SETTINGS
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
VENV := .venv
PYTHON := $(VENV)/bin/python
UV := $(VENV)/bin/uv
# The cache lies outside the project, because signoff copies the whole tree for each fault.
export UV_CACHE_DIR ?= $(or $(TMPDIR),/tmp)/elm-shield-uv-cache
export UV_NATIVE_TLS ?= 1
export PDK_ROOT ?= /opt/pdk
KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
DRC_CORES ?= 2
CHAR_WORKERS ?= $(shell nproc)

CELLS := INV_X1 BUF_X2 TIEHI TIELO DICE_LATCH_X1 TAP FILL1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ElmSite.lef
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/elm_shield_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
CELL_SOURCES := elm_shield/build.py elm_shield/draw.py elm_shield/layers.py elm_shield/template.py $(wildcard elm_shield/cells/*.py)
CHARACTERISER := $(wildcard elm_shield/characterise/*.py) elm_shield/liberty.py signoff/elm_shield.toml signoff/elm_shield.limits.toml signoff/kit_edge.toml

.PHONY: all setup test views kpex spacing core-width charges compare kit-reference edge refresh datasheet pytest layercheck block-checks drc-cases signoff clean

all: views

# SET-UP
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@test -x "$(PYTHON312)" || { echo "setup: no Python 3.12 found (set PYTHON312)"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON312) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir uv
	$(UV) pip install --python $(PYTHON) -r requirements.txt
	$(UV) pip install --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

# VIEWS
views: $(GDS) $(LEF) $(LIBERTY) $(VERILOG)

$(GDS) &: $(CELL_SOURCES) | $(VENV)/.done
	$(PYTHON) -m elm_shield.build $(CELLS)

$(LEF) &: $(GDS) $(CELLS:%=cells/%.cdl) elm_shield/lef.py
	$(PYTHON) -m elm_shield.lef $(CELLS)

$(EXTRACTED) &: $(GDS) $(CELLS:%=cells/%.cdl) signoff/elm_shield.toml
	signoff extract signoff/elm_shield.toml $(CELLS)

$(LIBERTY) &: $(EXTRACTED) $(LEF) $(CHARACTERISER)
	$(PYTHON) -m elm_shield.characterise --workers $(CHAR_WORKERS) $(CELLS)

$(VERILOG) &: build/lib/elm_shield_typ_1p20V_25C.lib elm_shield/verilog.py elm_shield/liberty.py
	$(PYTHON) -m elm_shield.verilog $(CELLS)

include block/block.mk

# HARDENING STUDY
STORAGE_CELLS := DICE_LATCH_X1
KPEX := $(STORAGE_CELLS:%=build/kpex/%.spice)

$(KPEX) &: $(GDS) $(STORAGE_CELLS:%=cells/%.cdl) elm_shield/hardening/kpex.py
	$(PYTHON) -m elm_shield.hardening.kpex $(STORAGE_CELLS)

kpex: $(KPEX)

# The node spacing of every sensitive pair that the strike study committed.
spacing: $(GDS) benches/cells/strike_charges.toml
	$(PYTHON) -m elm_shield.hardening.spacing $(STORAGE_CELLS)

# Outside CI: the core width sweep of each DICE cell, and the commit of the last signoff run's critical charges.
core-width: $(KPEX)
	$(PYTHON) -m elm_shield.hardening.width --workers $(CHAR_WORKERS) --cell DICE_LATCH_X1
	$(PYTHON) -m elm_shield.hardening.width --workers $(CHAR_WORKERS) --cell DICE_DFFR_X1

charges:
	$(PYTHON) -m elm_shield.hardening.charges

# KIT COMPARISON
KIT_CELLS := sg13g2_inv_1 sg13g2_buf_2 sg13g2_tiehi sg13g2_tielo sg13g2_dlhq_1 sg13g2_dfrbp_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED) &:
	signoff extract signoff/elm_shield.toml $(KIT_CELLS)

# KIT REFERENCE
# The kit's own inverter and buffer characterised by our characteriser, for signoff's reference check
# against the kit's Liberty.
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
REFERENCE_CELLS := sg13g2_inv_1 sg13g2_buf_2
REFERENCE_EXTRACTED := $(REFERENCE_CELLS:%=build/kit_reference/extracted/%.spice)
REFERENCE_LIBERTY := build/kit_reference/lib/kit_reference_typ_1p20V_25C.lib

$(REFERENCE_EXTRACTED) &: signoff/kit_reference.toml
	signoff extract signoff/kit_reference.toml $(REFERENCE_CELLS) --to build/kit_reference/extracted

$(REFERENCE_LIBERTY): $(REFERENCE_EXTRACTED) $(CHARACTERISER) signoff/kit_reference.toml
	$(PYTHON) -m elm_shield.characterise --workers $(CHAR_WORKERS) --library kit_reference --corner typ_1p20V_25C --start "" \
	  --extracted build/kit_reference/extracted --lef $(KIT_LEF) --out build/kit_reference/lib --runs build/kit_reference/char $(REFERENCE_CELLS)

kit-reference: $(REFERENCE_LIBERTY)
	signoff run signoff/kit_reference.toml

build/doc/compare.md: $(EXTRACTED) $(KIT_EXTRACTED) $(LEF) $(LIBERTY) $(REFERENCE_LIBERTY) $(CHARACTERISER) elm_shield/compare.py
	$(PYTHON) -m elm_shield.compare --out $@

compare: build/doc/compare.md

# INPUT EDGE
# Outside CI: signoff/kit_edge.toml from an ngspice run of the kit's inverter (doc/characterisation.md).
EDGE ?= rising

edge: build/extracted/sg13g2_inv_1.spice
	$(PYTHON) -m elm_shield.characterise.edge --edge $(EDGE) --netlist $<

# Copies the views just built over the committed ones, which [[rebuilt]] holds equal.
refresh: views compare build/block/elm_block.v
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/compare.md doc/
	cp build/block/elm_block.v block/

# DATASHEET
# Reads what the last signoff run left, and runs nothing itself.
datasheet:
	$(PYTHON) -m elm_shield.datasheet

# CHECKS
STAGES := views block layercheck spacing block-checks pytest drc-cases compare kit-reference signoff datasheet

test:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || { echo "stage $$stage: failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

layercheck: $(GDS) build/drc/track_vias.gds
	$(PYTHON) -m elm_shield.layercheck --table tests/cases/layer_table.csv --map elm_shield/layers.py $(GDS) build/drc/track_vias.gds

# The routed GDS carries the flow's upper metals, so it is held to the layer table alone.
block-checks: build/block/6_final.gds
	$(PYTHON) -m elm_shield.layercheck --table tests/cases/layer_table.csv --map elm_shield/layers.py --routed $< -- $(GDS)
	$(PYTHON) -m elm_shield.latchup $< --report build/block/latchup.txt

build/drc/track_vias.gds: $(GDS) elm_shield/drccase.py
	$(PYTHON) -m elm_shield.drccase --out $@

# The kit's runner exits non-zero on markers; its report is read as well, so
# that a run which writes no report fails too.
drc-cases: build/drc/track_vias.gds
	rm -rf build/drc/track_vias
	status=0; $(KIT_PYTHON) $(RUN_DRC) --path=$< --run_dir=build/drc/track_vias --no_density --mp=$(DRC_CORES) \
	  > build/drc/track_vias.out 2>&1 || status=$$?; \
	$(PYTHON) -m elm_shield.drcreport build/drc/track_vias && test $$status = 0 \
	  || { tail -n 5 build/drc/track_vias.out; echo "drc-cases: kit DRC exit status $$status"; exit 1; }

# A fresh temporary folder in the build for every run, so that no test's paths depend on how
# often pytest has run on the machine before.
pytest: views $(KPEX) $(KIT_EXTRACTED)
	$(PYTHON) -m pytest -q --basetemp=$(CURDIR)/build/pytest tests

signoff: views block compare $(KPEX)
	signoff run signoff/elm_shield.toml

clean:
	rm -rf build
