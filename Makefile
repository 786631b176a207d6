PYTHON ?= python3
CONFIG := signoff/dunlink.toml

.PHONY: all sim test unit signoff gmid stimulus link clean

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

PYTHON_EXE ?= /opt/eda/bin/python3

# Own LU.b and wide-metal spacing on the drawn bank
.PHONY: rules
rules:
	$(PYTHON_EXE) layout/rules.py build/gds/dunlink_bank.gds dunlink_bank

clean:
	rm -rf build

# Drawn bank; the PNG needs KLayout's Python ($PYTHON_EXE)
.PHONY: layout layout-png
layout:
	$(PYTHON) layout/dunlink_bank.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/dunlink_bank.gds doc/bank_layout.png
