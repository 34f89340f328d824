# bench-side controller view for the offset and trip benches
BENCH_DIR := build/bench

.PHONY: bench-cosim
bench-cosim: $(BENCH_DIR)/trim_bench.so

# vlnggen names its library after the first .v file, so a .sv top comes out as .so
$(BENCH_DIR)/trim_bench.so: benches/trim_bench.sv rtl/medsup_ctrl.sv
	rm -rf $(BENCH_DIR)/work && mkdir -p $(BENCH_DIR)/work
	cd $(BENCH_DIR)/work && ngspice vlnggen $(abspath $^) > vlnggen.log 2>&1
	test -f $(BENCH_DIR)/work/.so || { tail -20 $(BENCH_DIR)/work/vlnggen.log; exit 1; }
	mv $(BENCH_DIR)/work/.so $@

# The trim search alone on many dies at tt and fast, a record outside CI. The dies of
# tests/cases/trim_cases.toml came from it; scan.csv in each corner's folder lists them all.
TRIM_SEEDS ?= 1-200
.PHONY: trim-scan
trim-scan: all
	TRIM_SCAN=$(TRIM_SEEDS) TRIM_JOBS=4 signoff sim signoff/medsup.toml trimcase --corner tt,fast --out build/trim_scan
