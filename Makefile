# fagus-swap build and checks
PYTHON ?= python3
KIT_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG = signoff/fagus_swap.toml

.PHONY: all rtl synth layout dc flow plots test measure-tests signoff comparator crossings modes tone sweep overload clean

all: rtl synth layout

# conversion control for d_cosim: as built, without the discarded frames for
# benches that start from a settled operating point, and starting with a normal
# frame for the power bench, with two offset frames for the tone bench, and with
# two offset frames and the wake frames as built for a bench that enters and
# leaves power-down
rtl: build/rtl/fs_sar.vvp build/rtl/fs_sar_settled.vvp build/rtl/fs_sar_normal.vvp build/rtl/fs_sar_tone.vvp \
	build/rtl/fs_sar_wake.vvp

build/rtl/fs_sar.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/rtl/fs_sar_settled.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P fs_sar.DISCARD_FRAMES=0 -o $@ $<

build/rtl/fs_sar_tone.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P fs_sar.DISCARD_FRAMES=0 -P fs_sar.OFFSET_FRAMES=2 -o $@ $<

build/rtl/fs_sar_wake.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P fs_sar.DISCARD_FRAMES=0 -P fs_sar.OFFSET_FRAMES=2 -o $@ $<

build/rtl/fs_sar_normal.vvp: rtl/fs_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P fs_sar.DISCARD_FRAMES=0 -P fs_sar.OFFSET_FRAMES=0 -o $@ $<

# the drawn core, from the kit's PCells, and its extraction with the fingers merged
# and the junctions of the wells on signal nets added
DRAWN = fs_followers fs_swap

layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%.extracted.spice)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd output=$@

# Reverse bias of the wells on each signal net at 1.2 V and typical, from a DC
# run of the followers: FN and FP at the middle of their follower's half of the
# input (0.6 to 1.0 V above, 0.2 to 0.6 V below), RN and RP at VCM.
WELL_BIAS_fs_followers = FN=0.69 RN=0.87 FP=0.74 RP=0.93

# fs_followers' configuration names the file that this rule makes, so the
# extraction runs with that entry empty.
EXTRACT_VARS_fs_followers = -D extracted=

build/layout/%.extracted.spice: build/layout/%.gds scripts/merge_fingers.py scripts/well_junctions.py cells/%.spice
	signoff extract $(EXTRACT_VARS_$*) signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice cells/$*.spice build/layout/$*.merged.spice
	$(PYTHON) scripts/well_junctions.py build/layout/$*.gds build/layout/$*.merged.spice $@ $(WELL_BIAS_$*)

# conversion control on the kit's cells, as built and as the power bench runs it,
# both with the clock buffers and clock wire of the routed block (flow/clock_tree.txt,
# refreshed from a routed run with flow/clock_tree.py)
synth: build/logic/fs_sar_cells.spice build/logic/fs_sar_normal_cells.spice

build/logic/fs_sar.json build/logic/fs_sar_normal.json &: rtl/fs_sar.sv scripts/synth.ys
	mkdir -p build/logic
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth.ys

build/logic/%_cells.spice: build/logic/%.json scripts/cells_to_spice.py flow/clock_tree.txt
	$(PYTHON) scripts/cells_to_spice.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice fs_sar $@ flow/clock_tree.txt

# the eight DC inputs at the typical corner, with their codes
dc: all
	signoff sim $(CONFIG) dc --corner tt --samples 0
	grep -h "^input" build/signoff/fagus_swap.sim.dc/spec/dc/tt/post.log

# the conversion control through the kit's stock OpenROAD flow, slack and routing
flow:
	$(PYTHON) flow/run_flow.py

# the datasheet's plots from the model bench's typical run that `make test` leaves
# (needs matplotlib)
plots:
	$(PYTHON) scripts/plots.py build/signoff/fagus_swap/spec/model/tt doc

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
	signoff sim $(CONFIG) comparator swap_ron --corner ss_cold --out build/sweeps/comparator
	signoff sim $(CONFIG) comparator --corner ss_cold --samples 30 --out build/sweeps/comparator_mismatch

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS = ss_hot,ff_hot_low,ff_cold_high,tt_passive_wcs,tt_passive_bcs,ss_cold_cap_bcs,ff_hot_cap_wcs

crossings: all
	signoff sim sweeps/crossings.toml swap_ron headroom startup dip cdac comparator --corner $(CROSSINGS) \
	  --samples 0 --out build/sweeps/crossings

# whole-converter runs at the typical corner: input common mode 20 mV either side,
# one input held for four frames, and reset during the supply ramp with overload frames
modes: all
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at cm=0.58,0.62 --out build/sweeps/common_mode
	signoff sim $(CONFIG) hold ramp --corner tt --samples 0 --out build/sweeps/modes

# the tone bench at every corner, and a slow tone as a fine static sweep of the
# transfer; TONE_JOBS chunks run side by side
TONE_JOBS ?= 5

tone: all
	TONE_JOBS=$(TONE_JOBS) signoff sim $(CONFIG) tone --corner tt,ss_cold,ff_hot -j 1 --out build/sweeps/tone
	grep -h "_db = " build/sweeps/tone/spec/tone/*/command.log

sweep: all
	TONE_JOBS=$(TONE_JOBS) signoff sim $(CONFIG) tone --corner ss_cold,tt --at tone_bin=3 -j 1 --out build/sweeps/sweep
	grep -h "_db = " build/sweeps/sweep/spec/tone/*/command.log

# full scale to the rails on both signs, with OVR, at the slow and fast corners
overload: all
	signoff sim $(CONFIG) overload --corner ss_cold,ff_hot --samples 0 -j 2 --out build/sweeps/overload
	grep -h "^input\|^miss" build/sweeps/overload/spec/overload/*/post.log

clean:
	rm -rf build
