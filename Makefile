CONFIG := signoff/trimlink.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all generated macro bench test pytest signoff tables crossings clean gds links layout-png \
	sequencer flow datasheet-plots yield function

all: generated

# Generated netlists and decks
generated: build/efuse.osdi cells/fuse_array.spice benches/macro.sp benches/readback.sp benches/pvr.sp benches/access.sp benches/stress.sp \
	benches/prog.sp benches/powerup.sp build/extracted/fuse_array_links.spice

cells/fuse_array.spice: design/make_array.py
	$(PYTHON) design/make_array.py

# Newton-limited copy of the kit's PSP103, for the stand-in runs outside the sign-off
PSP103_SOURCE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103

build/psp103_limited.osdi: design/psp103_limiting.patch
	rm -rf build/psp103_limited
	mkdir -p build/psp103_limited
	cp $(PSP103_SOURCE)/*.va $(PSP103_SOURCE)/*.include build/psp103_limited/
	patch -s -d build/psp103_limited -p1 < $<
	openvaf build/psp103_limited/psp103.va -o $@

# Link model, loaded by every simulation through [spice] osdi
build/efuse.osdi: cells/efuse_link.va
	mkdir -p build
	openvaf $< -o $@

benches/macro.sp benches/readback.sp benches/access.sp benches/stress.sp &: design/make_macro_bench.py
	$(PYTHON) design/make_macro_bench.py

benches/pvr.sp: design/make_pvr_bench.py design/make_macro_bench.py
	$(PYTHON) design/make_pvr_bench.py

benches/prog.sp benches/powerup.sp &: design/make_power_benches.py
	$(PYTHON) design/make_power_benches.py

# Drawn fuse array: kit devices, layout, extraction, and the netlist with efuse links
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

gds: build/gds/fuse_array.gds

build/gds/array_pcells.gds: design/array_pcells.py
	$(KLAYOUT) -r design/array_pcells.py

build/gds/fuse_array.gds: design/draw_array.py build/gds/array_pcells.gds
	$(PYTHON) design/draw_array.py

build/extracted/fuse_array.spice: build/gds/fuse_array.gds cells/fuse_array.spice signoff/fuse_array.toml
	signoff extract signoff/fuse_array.toml fuse_array

links: build/extracted/fuse_array_links.spice

build/extracted/fuse_array_links.spice: build/extracted/fuse_array.spice design/swap_links.py
	$(PYTHON) design/swap_links.py

layout-png: build/gds/fuse_array.gds
	$(KLAYOUT) -r design/plot_array.py

# Whole macro at typical, with the bytes it read back
macro: generated
	signoff sim $(CONFIG) macro --corner typical

# One bench at typical: make bench BENCH=sense
bench: generated
	signoff sim $(CONFIG) $(BENCH) --corner typical

# Sequencer testbench and reset test in Icarus
sequencer:
	$(PYTHON) benches/sequencer.py

# Sequencer through the stock OpenROAD flow, both timing corners
flow:
	$(PYTHON) flow/run_flow.py

# Fuse-distribution yield from the model testbench at every corner
yield: generated
	rm -rf build/yield
	for corner in typical slow fast sf fs; do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/yield/$$corner -j 1 || exit 1; \
	done
	$(PYTHON) model/yield_sweep.py build/yield \
	    --source "make yield of commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), schematic blocks with the extracted array"

# Datasheet plots from the logs of the last sign-off run
datasheet-plots:
	$(PYTHON) design/plot_datasheet.py build/signoff/trimlink --output doc

tables:
	$(PYTHON) design/tables.py gmid hv_nmos --length 1
	$(PYTHON) design/tables.py gmid hv_pmos --length 1
	$(PYTHON) design/tables.py switch hv_nmos --length 0.6 --corner ss --temp 85
	$(PYTHON) design/tables.py switch hv_pmos --length 0.5 --corner ss --temp 85

# Whole macro at every corner with the Newton-limited copy of the kit's PSP103, outside the
# sign-off, then its bit errors as a table. Each run takes about 20 CPU minutes.
FUNCTION_CORNERS := typical,slow,fast,sf,fs

function: generated build/psp103_limited.osdi
	rm -rf build/function
	@status=0; \
	signoff sim design/standin.toml function --corner $(FUNCTION_CORNERS) -j $(JOBS) \
	    --out build/function || status=1; \
	$(PYTHON) design/function_table.py build/function/spec/function --corners $(FUNCTION_CORNERS) || status=1; \
	exit $$status

# Each block's shortest testbench once at every crossing of the specification's ranges, with
# two mismatch samples where a row takes samples. The link model's testbench has no supply
# and no kit device, so it has nothing to cross.
CROSSINGS := ss_hot,ff_cold,ff_hot_low,sf_cold_low,sf_hot_low,sf_hot_high,fs_cold_low,fs_cold_high,fs_hot_high,ff_passives_wcs,ss_passives_bcs
CROSSING_BENCHES := reg loops reg_startup iread sense access prog idle
JOBS ?= 4

crossings: generated
	rm -rf build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim design/crossings.toml $$bench --corner $(CROSSINGS) --samples 2 \
	        --out build/crossings/$$bench -j $(JOBS) | tee build/crossings.$$bench.log; \
	done
	$(PYTHON) design/crossings_table.py build/crossings --output doc/crossings.rst \
	    --run "make crossings of commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"

pytest: build/psp103_limited.osdi
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each with its wall time and the CPU time of all its runs
signoff: generated
	@status=0; for config in $(CONFIGS); do \
	    /usr/bin/time -f "$$config: sign-off took %e s wall time and %U s user plus %S s system CPU time" \
	        signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
