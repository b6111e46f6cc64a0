BLOCK_DIR := build/block
BLOCK_ROWS ?= 2
BLOCK_UTILISATION ?=
BLOCK_NETLIST ?= flow/block/block.v
BLOCK_TOP ?= surhlatch_block
BLOCK_CELLS ?= $(CELLS)
BLOCK_LEF_DIR ?= build/lef
NUM_CORES ?= $(shell nproc)
KIT_DIR ?= $(PDK_ROOT)/ihp-sg13g2
KIT_TECH_LEF ?= $(KIT_DIR)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
KIT_LAYER_MAP ?= $(KIT_DIR)/libs.tech/klayout/tech/sg13g2.map

BLOCK_LEFS = tech/surhlatch_site.lef $(BLOCK_CELLS:%=$(BLOCK_LEF_DIR)/%.lef)
BLOCK_GDS = $(BLOCK_CELLS:%=build/gds/%.gds)

# the flow up to the step named in $(1) (floorplan, place), or all of it
block_flow = BLOCK_OUT=$(BLOCK_DIR) BLOCK_ROWS=$(BLOCK_ROWS) BLOCK_UTILISATION="$(BLOCK_UTILISATION)" \
	BLOCK_STOP=$(1) BLOCK_TAP=rh_tap NUM_CORES=$(NUM_CORES) \
	BLOCK_TRACKS=$(BLOCK_DIR)/tracks.tcl BLOCK_TECH_LEF=$(KIT_TECH_LEF) \
	BLOCK_LEFS="$(BLOCK_LEFS)" BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_TOP=$(BLOCK_TOP) \
	openroad -exit -no_init flow/block/block.tcl > $(BLOCK_DIR)/openroad$(1:%=_%).log 2>&1 \
	  || { tail -20 $(BLOCK_DIR)/openroad$(1:%=_%).log; exit 1; }; \
	grep -E "^\[(WARNING|ERROR)" $(BLOCK_DIR)/openroad$(1:%=_%).log | grep -v DRT-0349 || true

.PHONY: block block-tracks block-floorplan block-place block-route block-stream

block: block-stream

block-tracks:
	$(PYTHON) -m surhlatch.block tracks template/rules.toml $(BLOCK_DIR)/tracks.tcl

block-floorplan: block-tracks $(BLOCK_LEFS) $(BLOCK_NETLIST)
	$(call block_flow,floorplan)

block-place: block-tracks $(BLOCK_LEFS) $(BLOCK_NETLIST)
	$(call block_flow,place)

# the router reads the LEF built beside the GDS, so both views of a cell are the same drawing
block-route: block-tracks $(BLOCK_LEFS) $(BLOCK_GDS) $(BLOCK_NETLIST)
	$(call block_flow,)

block-stream: block-route
	$(PYTHON) -m surhlatch.block stream $(BLOCK_DIR)/6_final.def $(BLOCK_DIR)/6_final.gds \
	  --tech-lef $(KIT_TECH_LEF) --lef $(BLOCK_LEFS) --gds $(BLOCK_GDS) --map $(KIT_LAYER_MAP)
