# benches run through signoff, one corner at a time: make channel CORNER=ss_cold
CONFIG := signoff/wrachop.toml
CORNER ?= tt
PYTHON ?= python3
# the layout script needs the klayout module
PYTHON_EXE ?= python3
SIM := signoff sim $(CONFIG)
BENCHES := channel overload offset gain noise loop1 loop2 startup ota1 ota2 comparator quantizer switches sndr logic flow

.PHONY: all check test signoff $(BENCHES) record-codes overload-mismatch readback crossings supply-step ota1-drawn datasheet plots rtl output-scale layout layout-png clean

all: rtl layout test

# the test command of the project, as CI runs it
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn core first, since every front-end bench simulates it extracted
signoff: layout
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# the benches that hold the core simulate it extracted, so they need the drawing
$(BENCHES): layout
	$(SIM) $@ --corner $(CORNER)

# the codes of the front-end benches, from the whole channel at the typical corner
record-codes: layout
	$(SIM) record --corner tt

# overload with four mismatch samples at each corner, run once outside CI for the datasheet
overload-mismatch: layout
	signoff sim bench/mismatch.toml overload -j 4 --out build/signoff/mismatch

# known inputs read back through the offset and gain benches at every corner, and the offset
# without device bypass, run once outside CI for the datasheet (29 minutes on 6 cores)
readback: layout
	signoff sim bench/readback.toml offset_readback gain_readback --corner tt,ss_cold,ff_hot --out build/signoff/readback

# each block's short bench at the crossings of the supply, temperature and passive ranges
# that the signed-off corners leave out, run once outside CI (about 25 minutes)
crossings: layout
	signoff sim bench/crossings.toml ota1 loop1 loop2 ota2 startup comparator quantizer noise switches \
		--corner ss_hot,ff_hot_lowv,ff_cold_highv,tt_rhigh,tt_rlow -j 2 --out build/signoff/crossings

# the model with the direct path's step at each end of the supply range, run once outside CI
supply-step: layout
	signoff sim bench/studies.toml supply_step --corner tt --out build/signoff/supply_step

# ota1's open-loop bench with ota1 extracted from its drawing in the core, run once outside CI
ota1-drawn: layout
	signoff sim bench/drawn_ota1.toml ota1 --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/ota1-drawn

datasheet: layout
	signoff sim $(CONFIG) ota1 ota2 comparator quantizer switches --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/datasheet

# the datasheet's plots: ota1's open-loop gain at three corners, and the model's spectrum and
# code against input with its parameters from the block simulations at ss_cold (needs matplotlib)
plots: layout
	$(SIM) ota1 --corner tt,ss_cold,ff_hot --out build/signoff/plots_ota1
	$(SIM) sndr --corner ss_cold -j 4 --out build/signoff/plots_sndr
	$(PYTHON) doc/plots.py build/signoff/plots_ota1 build/signoff/plots_sndr doc

# the decimator's output scale from the model's ideal loop at tt; V_U_UV (uV) is the channel
# bench's v_u at tt, and the RTL's own value when left out: make output-scale V_U_UV=8897
output-scale:
	$(PYTHON) -m wrachop.output_scale $(if $(V_U_UV),--v-u-uv $(V_U_UV))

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
