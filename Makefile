PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/surhlatch.toml
CELLS := rh_inv_x1 rh_buf_x4 rh_latp_x1 rh_icg_x1 rh_ckmux2_x1 rh_tiehi rh_tielo rh_tap rh_fill_x1 rh_fill_x2
STUDIED := rh_latp_x1 rh_icg_x1 rh_ckmux2_x1

.PHONY: all tech gds lef verilog cell cells extract characterise models datasheets upset views signoff unit test lock clean

all: cells extract characterise models block rules rules-block datasheets upset signoff

tech:
	$(PYTHON) -m surhlatch.template template/rules.toml build

gds: tech
	$(PYTHON) -m surhlatch.build gds $(CELL)

lef:
	$(PYTHON) -m surhlatch.build lef $(CELL)

verilog:
	$(PYTHON) -m surhlatch.build verilog $(CELL)

cell: gds lef

cells: tech
	@for cell in $(CELLS); do \
	  $(PYTHON) -m surhlatch.build gds $$cell && \
	  $(PYTHON) -m surhlatch.build lef $$cell || exit 1; \
	done
	$(PYTHON) -m surhlatch.clearance $(CELLS)
	$(PYTHON) -m surhlatch.access --tech-lef $(KIT_TECH_LEF) $(CELLS)

extract:
	$(SIGNOFF) extract $(CONFIG)

characterise:
	$(PYTHON) -m surhlatch.characterise $(CELLS)
	$(PYTHON) -m surhlatch.characterise --assemble

models:
	@for cell in $(CELLS); do $(PYTHON) -m surhlatch.build verilog $$cell || exit 1; done

# the study prints each hardened node that does not beat its reference as a miss line; the kit cells'
# figures are a committed fixture, of which one cell is recomputed here
upset:
	mkdir -p build/upset
	$(PYTHON) -m surhlatch.upset $(STUDIED) --report build/upset/upset.rst
	$(PYTHON) -m surhlatch.upset --kit-check sg13g2_dlhq_1

# the pages read the committed Liberty, so run make views first after a new characterisation
datasheets:
	$(PYTHON) -m surhlatch.datasheet $(CELLS)

# copies the views just built over the committed ones; run after a change, then commit
views:
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	for corner in build/lib/*/; do mkdir -p lib/$$(basename $$corner) && cp $$corner*.lib lib/$$(basename $$corner)/; done
	cp build/tech/lclayout_sg13g2_rh.py build/tech/surhlatch_site.lef tech/
	mkdir -p doc/datasheets && cp build/doc/*.rst doc/datasheets/
	cp build/upset/upset.rst doc/upset.rst

signoff:
	$(SIGNOFF) run $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

test:
	@for step in cells extract characterise models block rules rules-block datasheets upset unit signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$step || exit 1; \
	  echo "make test: $$step took $$(( $$(date +%s) - start )) s"; \
	done

# refreshes the locked limits from the shared folder; CI never calls it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

include flow/block/block.mk
include rules/rules.mk
