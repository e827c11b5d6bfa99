# Search logic cosim library and smoke test

# vlnggen names its library after the first argument ending in ".v" and ignores ".sv", so the
# wrapper is copied in as trng_search_cosim.v (Verilator still parses it as SystemVerilog).
# vlnggen stops if an inputs.h sits in its directory, so build/cosim is emptied first.
# Arguments after "--" go to Verilator. No -march flag is added.

# Fixed, not overridable: the smoke deck names the library by this path.
COSIM_DIR   := build/cosim
COSIM_RTL   := rtl/trng_search.sv rtl/trng_search_cosim.sv
COSIM_LIB   := $(COSIM_DIR)/trng_search_cosim.so
COSIM_SMOKE := tests/cases/search_cosim_smoke.sp
# expected code of the smoke deck
COSIM_SMOKE_CODE := 1482
NGSPICE     ?= ngspice

.PHONY: cosim cosim-smoke cosim-clean

cosim: $(COSIM_LIB)

# MAKEFLAGS is cleared so that Verilator's inner make runs one job even under "make -j".
$(COSIM_LIB): $(COSIM_RTL) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/trng_search_cosim.sv $(COSIM_DIR)/trng_search_cosim.v
	cd $(COSIM_DIR) && MAKEFLAGS= $(NGSPICE) vlnggen -- --top-module trng_search_cosim \
	    $(abspath rtl/trng_search.sv) trng_search_cosim.v > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# The smoke deck derives cycles_expected from the .params that the RTL defaults must equal, so
# a mismatch shows as a cycle count other than cycles_expected.
cosim-smoke: $(COSIM_LIB)
	@echo "cosim-smoke: running $(COSIM_SMOKE)"
	$(NGSPICE) -b $(COSIM_SMOKE) > $(COSIM_DIR)/search_cosim_smoke.log 2>&1 \
	    || { cat $(COSIM_DIR)/search_cosim_smoke.log; exit 1; }
	@grep -E '^(done|ready|t_done_us|cycles_done|cycles_expected|code|code_c|code_f|trim_mv) = ' \
	    $(COSIM_DIR)/search_cosim_smoke.log
	@grep -qx 'done = 1' $(COSIM_DIR)/search_cosim_smoke.log \
	    || { echo "cosim-smoke: DONE is not 1"; exit 1; }
	@grep -qx 'ready = 1' $(COSIM_DIR)/search_cosim_smoke.log \
	    || { echo "cosim-smoke: READY is not 1"; exit 1; }
	@grep -qx 'code = $(COSIM_SMOKE_CODE)' $(COSIM_DIR)/search_cosim_smoke.log \
	    || { echo "cosim-smoke: code is not $(COSIM_SMOKE_CODE)"; exit 1; }
	@log=$(COSIM_DIR)/search_cosim_smoke.log; \
	  got=$$(sed -n 's/^cycles_done = //p' $$log); want=$$(sed -n 's/^cycles_expected = //p' $$log); \
	  test -n "$$got" && test "$$got" = "$$want" \
	    || { echo "cosim-smoke: DONE after $$got cycles, expected $$want"; exit 1; }; \
	  echo "cosim-smoke: passed (done = 1, code = $(COSIM_SMOKE_CODE), DONE on cycle $$got)"

cosim-clean:
	rm -rf $(COSIM_DIR)
