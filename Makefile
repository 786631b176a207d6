PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/dunlink.toml
BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/dunlink_*.py))

.PHONY: all sim test unit signoff gmid stimulus link clean rules layout layout-png crossings \
	sweep-depth sweep-ber datasheet

all: unit

# Main job: the whole exchange at the typical corner
sim: stimulus
	signoff sim $(CONFIG) system --corner tt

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

# Own LU.b and wide-metal spacing, and the kit's antenna deck, on every drawn block
rules:
	@status=0; for block in $(BLOCKS); do \
	  $(PYTHON_EXE) layout/rules.py build/gds/$$block.gds $$block || status=1; \
	  $(PYTHON_EXE) layout/antenna.py build/gds/$$block.gds $$block || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Drawn blocks; the PNGs need KLayout's Python ($PYTHON_EXE)
layout:
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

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

crossings: stimulus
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
