# ROUTED BLOCK
NUM_CORES ?= 2
FLOW_HOME ?= /opt/orfs/flow
BLOCK_LIBERTY := build/lib/elm_shield_typ_1p20V_25C.lib
BLOCK_PLATFORM := build/platform/ihp-sg13g2
BLOCK_VIEWS := $(BLOCK_PLATFORM)/elm_shield
BLOCK_RESULTS := build/block/flow/results/ihp-sg13g2/elm_block/base
BLOCK_SOURCES := $(addprefix block/,block.mk config.mk elm_block.sdc make_tracks.tcl pdn.tcl tapcell.tcl)

.PHONY: block
block: build/block/6_final.gds build/block/6_final.odb

build/block/elm_block.v: block/netlist.py elm_shield/cells/__init__.py | $(VENV)/.done
	$(PYTHON) block/netlist.py --out $@

# The platform's stream map puts the die area on 189/4, which the IHP layer table does not list, so the copy
# puts it on prBoundary (189/0) as our cells have it.
$(BLOCK_VIEWS)/.copied: $(GDS) $(LEF) $(BLOCK_LIBERTY) block/block.mk
	rm -rf $(BLOCK_PLATFORM)
	mkdir -p $(dir $(BLOCK_PLATFORM))
	cp -R $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK_PLATFORM)
	sed -i 's/^\(DIEAREA[[:space:]]*ALL[[:space:]]*189[[:space:]]*\)4$$/\10/' $(BLOCK_PLATFORM)/sg13g2.map
	grep -q '^DIEAREA[[:space:]]*ALL[[:space:]]*189[[:space:]]*0$$' $(BLOCK_PLATFORM)/sg13g2.map
	mkdir -p $(BLOCK_VIEWS)
	cp $(GDS) $(LEF) $(BLOCK_LIBERTY) $(BLOCK_VIEWS)/
	touch $@

# Each change starts the flow afresh, because ORFS tracks its own stages but not our inputs.
build/block/6_final.gds build/block/6_final.odb &: build/block/elm_block.v $(BLOCK_SOURCES) $(BLOCK_VIEWS)/.copied
	rm -rf build/block/flow build/block/6_final.gds build/block/6_final.odb
	cd build/block && TMPDIR=/tmp PDK=ihp-sg13g2 $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(NUM_CORES) finish > flow.log 2>&1 \
	  || { tail -n 30 flow.log; echo "block: the flow failed, its log is build/block/flow.log"; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
