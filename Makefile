PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/dunlink.toml
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/dunlink_*.py))
LAYOUTS := $(BLOCKS:%=layout-%)
RULES := $(BLOCKS:%=rules-%)

.PHONY: all sim install test unit signoff gmid stimulus link clean rules layout layout-png crossings \
	sweep-depth sweep-ber datasheet logic gates $(LAYOUTS) $(RULES)

all: unit

# Main job: the whole exchange at the typical corner. A fresh clone holds no GDS, and the bench
# simulates the drawn blocks extracted, so the layouts are built first.
sim: install stimulus
	$(MAKE) --no-print-directory layout
	signoff sim $(CONFIG) system --corner tt

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Whole of CI
test:
	bash .ci/run

unit:
	$(PYTHON) -m pytest -q tests

signoff: stimulus
	signoff run $(CONFIG)

gmid:
	$(PYTHON) tools/gmid.py

stimulus: benches/frames.inc

benches/frames.inc: benches/manchester.py
	$(PYTHON) benches/manchester.py --stimulus $@

link:
	$(PYTHON) tools/link.py

# The frame logic's Icarus bench, then the logic through the stock flow with its DRC, antenna,
# slack and size figures
logic:
	$(PYTHON) benches/logic.py
	$(PYTHON) benches/flow.py

# The logic's gate netlist on the kit's cells, for the transistor-level benches
gates:
	$(PYTHON) tools/gates.py

# Own LU.b and wide-metal spacing, and the kit's antenna deck, on every drawn block
# (make -j runs the blocks at once, BLOCKS=dunlink_bank names one)
rules: $(RULES)

$(RULES): rules-%:
	@status=0; \
	$(PYTHON_EXE) layout/rules.py build/gds/$*.gds $* || status=1; \
	$(PYTHON_EXE) layout/antenna.py build/gds/$*.gds $* || status=1; \
	exit $$status

clean:
	rm -rf build

# Drawn blocks, one process a block under make -j; the PNGs need KLayout's Python ($PYTHON_EXE)
layout: $(LAYOUTS)

$(LAYOUTS): layout-%:
	@$(PYTHON) layout/$*.py

layout-png: layout
	@for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/png.py build/gds/$$block.gds doc/$${block#dunlink_}_layout.png || exit 1; \
	done

# Long sweeps outside CI, recorded in doc/sweeps with the commit that made them
sweep-depth: layout
	$(PYTHON) tools/sweeps.py depth

sweep-ber: stimulus
	$(PYTHON) tools/sweeps.py ber

# Datasheet rows and plots from the signoff run in build/signoff and the sweeps in doc/sweeps;
# RUN names that run, for example RUN="run F, bash .ci/run on a clean clone of 1234abc"
datasheet:
	$(PYTHON) tools/datasheet.py --run "$(RUN)"

# Shortest bench of each block at the crossings of the ranges, once and outside CI
CROSSINGS := ff_hot_low ss_hot_low ss_cold_high ff_rc_wcs ss_rc_bcs
CROSSING_BENCHES := uplink comparator refstart refloop startup

crossings: stimulus layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/crossings.toml $$bench --corner $$corner -j 1 --out build/crossings/$$bench.$$corner \
	      > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    cat build/crossings/$$bench.$$corner.log; \
	  done; \
	  signoff sim crossings/crossings.toml downlink --corner $$corner -j 1 --at tank_vpk=1 \
	    --out build/crossings/downlink.$$corner > build/crossings/downlink.$$corner.log 2>&1 || status=1; \
	  cat build/crossings/downlink.$$corner.log; \
	done; \
	exit $$status
