# fagus-swap build and checks
PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG = signoff/fagus_swap.toml

.PHONY: all rtl synth dc test measure-tests signoff comparator clean

all: rtl synth

# conversion control for d_cosim, as built and without the discarded frames for
# benches that start from a settled operating point
rtl: build/rtl/fs_sar.vvp build/rtl/fs_sar_settled.vvp

build/rtl/fs_sar.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/fs_sar_settled.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P fs_sar.DISCARD_FRAMES=0 -o $@ $<

# conversion control on the kit's cells, for the power bench
synth: build/logic/fs_sar_cells.spice

build/logic/fs_sar_cells.spice: rtl/fs_sar.sv scripts/synth.ys scripts/cells_to_spice.py
	mkdir -p build/logic
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth.ys
	$(PYTHON) scripts/cells_to_spice.py build/logic/fs_sar.json $(KIT_CELLS)/spice/sg13g2_stdcell.spice fs_sar $@

# the eight DC inputs at the typical corner, with their codes
dc: all
	signoff sim $(CONFIG) dc --corner tt --samples 0
	grep -h "^input" build/signoff/fagus_swap.sim.dc/spec/dc/tt/post.log

measure-tests:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, then the open items
signoff: all
	status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: measure-tests signoff

# comparator and swap switch figures at slow and cold, with mismatch
comparator:
	signoff sim $(CONFIG) comparator swap_ron --corner ss_cold
	signoff sim $(CONFIG) comparator --corner ss_cold --samples 30

clean:
	rm -rf build
