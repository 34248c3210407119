CONFIG := signoff/trimlink.toml
PYTHON ?= python3

.PHONY: all generated macro bench test pytest signoff tables clean

all: generated

# Generated netlists and decks
generated: cells/fuse_array.spice benches/macro.sp benches/readback.sp benches/pvr.sp benches/access.sp benches/stress.sp

cells/fuse_array.spice: design/make_array.py
	$(PYTHON) design/make_array.py

benches/macro.sp benches/readback.sp benches/pvr.sp benches/access.sp benches/stress.sp &: design/make_macro_bench.py
	$(PYTHON) design/make_macro_bench.py

# Whole macro at typical, with the bytes it read back
macro: generated
	signoff sim $(CONFIG) macro --corner typical

# One bench at typical: make bench BENCH=sense
bench: generated
	signoff sim $(CONFIG) $(BENCH) --corner typical

tables:
	$(PYTHON) design/tables.py gmid hv_nmos --length 1
	$(PYTHON) design/tables.py gmid hv_pmos --length 1
	$(PYTHON) design/tables.py switch hv_nmos --length 0.6 --corner ss --temp 85
	$(PYTHON) design/tables.py switch hv_pmos --length 0.5 --corner ss --temp 85

pytest:
	$(PYTHON) -m pytest -q tests

signoff: generated
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "sign-off run took $$(( $$(date +%s) - start )) s"; exit $$status

test: pytest signoff

clean:
	rm -rf build
