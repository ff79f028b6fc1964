# BUILD SETTINGS
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
VENV := .venv
PYTHON := $(VENV)/bin/python
UV := $(VENV)/bin/uv
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache
export UV_NATIVE_TLS ?= 1
export PDK_ROOT ?= /opt/pdk
KIT_PYTHON ?= $(or $(PYTHON_EXE),python3)
RUN_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
DRC_CORES ?= 2

CELLS := INV_X1 TAP FILL1
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/ElmSite.lef
CELL_SOURCES := elm_shield/build.py elm_shield/draw.py elm_shield/layers.py elm_shield/template.py $(wildcard elm_shield/cells/*.py)

.PHONY: all setup test views pytest layercheck drc-cases signoff clean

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
views: $(GDS) $(LEF)

$(GDS) &: $(CELL_SOURCES) | $(VENV)/.done
	$(PYTHON) -m elm_shield.build $(CELLS)

$(LEF) &: $(GDS) $(CELLS:%=cells/%.cdl) elm_shield/lef.py
	$(PYTHON) -m elm_shield.lef $(CELLS)

# CHECKS
STAGES := views layercheck pytest drc-cases signoff

test:
	@for stage in $(STAGES); do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || { echo "stage $$stage: failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	  echo "stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

layercheck: views build/drc/track_vias.gds
	$(PYTHON) -m elm_shield.layercheck --table tests/cases/layer_table.csv --map elm_shield/layers.py $(GDS) build/drc/track_vias.gds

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

pytest: views
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/elm_shield.toml

clean:
	rm -rf build
