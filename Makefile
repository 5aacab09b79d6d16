# benches run through signoff, one corner at a time: make channel CORNER=ss_cold
CONFIG := signoff/wrachop.toml
CORNER ?= tt
PYTHON ?= python3
# the layout script needs the klayout module
PYTHON_EXE ?= python3
SIM := signoff sim $(CONFIG)
BENCHES := channel overload offset gain noise loop1 loop2 startup ota1 comparator

.PHONY: all check test signoff $(BENCHES) record-codes datasheet rtl layout layout-png clean

all: rtl layout test

# the test command of the project, as CI runs it
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn core first, since every front-end bench simulates it extracted
signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# the codes of the front-end benches, from the whole channel at the typical corner
record-codes:
	$(SIM) record --corner tt

datasheet:
	for corner in tt ss_cold ff_hot; do \
		$(SIM) ota1 --corner $$corner && $(SIM) comparator --corner $$corner || exit 1; \
	done

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s wrachop_logic -o build/rtl/wrachop_logic.vvp rtl/*.sv

clean:
	rm -rf build

# the drawn core and its picture for the datasheet
layout:
	$(PYTHON_EXE) layout/core.py

layout-png: layout
	$(PYTHON_EXE) layout/core.py --png doc/core_layout.png
