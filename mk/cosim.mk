# Search logic as a d_cosim library for ngspice (Verilator), and its smoke test.
#
# Included by the top Makefile, or run alone from the project root:
#   make -f mk/cosim.mk cosim         builds build/cosim/trng_search_cosim.so
#   make -f mk/cosim.mk cosim-smoke   runs tests/cases/search_cosim_smoke.sp, fails on a wrong code
#
# The library is built by ngspice's own script, vlnggen (installed with ngspice, found on its
# sourcepath). vlnggen runs Verilator twice in the current directory: once to read the ports
# from the generated header Vlng.h into inputs.h/outputs.h, once with --build --exe to compile
# them with ngspice's verilator_shim.cpp and verilator_main.cpp, then links a shared library
# with g++. It names the library and Verilator's directory after the first argument ending in
# ".v": <name>.so and <name>_obj_dir/. It does not recognise ".sv", and with no ".v" argument
# it writes a hidden ".so" and "_obj_dir"; so the wrapper is copied in as trng_search_cosim.v
# (Verilator parses every file as SystemVerilog by default). Arguments after "--" go to
# Verilator, not to ngspice. The compile uses verilated.mk's -Os and vlnggen's -fpic; no
# -march flag is added. vlnggen stops if an inputs.h sits in its directory, so it runs in its
# own directory, build/cosim, which is emptied first.
#
# Bit maps of the one input and one output vector: see the header of trng_search_cosim.

# Fixed, not overridable: the smoke deck names the library by this path.
COSIM_DIR   := build/cosim
COSIM_RTL   := rtl/trng_search.sv rtl/trng_search_cosim.sv
COSIM_LIB   := $(COSIM_DIR)/trng_search_cosim.so
COSIM_SMOKE := tests/cases/search_cosim_smoke.sp
# Expected result of the smoke deck (derived in its header).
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

cosim-smoke: $(COSIM_LIB)
	$(NGSPICE) -b $(COSIM_SMOKE) > $(COSIM_DIR)/search_cosim_smoke.log 2>&1 \
	    || { cat $(COSIM_DIR)/search_cosim_smoke.log; exit 1; }
	@grep -E '^(done|ready|t_done_us|code|code_c|code_f|trim_mv) = ' $(COSIM_DIR)/search_cosim_smoke.log
	@grep -qx 'done = 1' $(COSIM_DIR)/search_cosim_smoke.log \
	    || { echo "cosim-smoke: DONE is not 1"; exit 1; }
	@grep -qx 'code = $(COSIM_SMOKE_CODE)' $(COSIM_DIR)/search_cosim_smoke.log \
	    || { echo "cosim-smoke: code is not $(COSIM_SMOKE_CODE)"; exit 1; }
	@echo "cosim-smoke: passed (done = 1, code = $(COSIM_SMOKE_CODE))"

cosim-clean:
	rm -rf $(COSIM_DIR)
