# Logic build and checks, included by the top Makefile from the repository root.

RTL_SOURCES   := rtl/frac_accumulator.sv rtl/loop_filter.sv rtl/fine_sdm.sv rtl/lms_dtc.sv rtl/lock_detect.sv rtl/pll_top.sv \
                 rtl/regs.sv rtl/band_search.sv rtl/sequencer.sv rtl/pll_digital.sv
RTL_TOP       := pll_digital
RTL_BUILD     ?= build/rtl
RTL_TESTBENCHES := frac_accumulator fine_sdm loop_filter lms_dtc lock_detect pll_top \
                   regs band_search sequencer pll_digital

.PHONY: rtl-lint rtl-synth rtl-tests rtl-cosim

rtl-lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
	verilator --lint-only -Wall --timing --top-module pll_top_cosim tb/pll_top_cosim.sv $(RTL_SOURCES)

# Every register must reset to a constant and load its presets synchronously. The cell counts that stat
# prints after synthesis, and any latch that proc reports, must hold no asynchronous-load flop, no flop with
# both set and reset, and no latch. Synthesis starts from the product top, because read_slang elaborates only
# the top and what it instantiates, and a check of pll_top alone would miss the product's own registers.
RTL_FORBIDDEN_CELLS := \$$(_(ALDFFE?|DFFSRE?|DLATCH|DLATCHSR|SR)_|(aldffe?|dffsre?|dlatch|adlatch|sr)\b)

rtl-synth:
	mkdir -p $(RTL_BUILD)
	yosys -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); stat"
	@if grep -Eq '^ +[0-9]+ +$(RTL_FORBIDDEN_CELLS)' $(RTL_BUILD)/synth.log || grep -q 'Latch inferred' $(RTL_BUILD)/synth.log; then \
	  grep -E '^ +[0-9]+ +$(RTL_FORBIDDEN_CELLS)|Latch inferred' $(RTL_BUILD)/synth.log; \
	  echo "rtl-synth: asynchronous-load flop or latch in $(RTL_BUILD)/synth.log"; exit 1; \
	fi
	@echo "rtl-synth: no asynchronous-load flop or latch"

# Each testbench prints 'N passed, N failed' last; a failure or a missing line fails the target.
rtl-tests:
	mkdir -p $(RTL_BUILD)
	@set -e; for name in $(RTL_TESTBENCHES); do \
	  iverilog -g2012 -I tb -s tb_$$name -o $(RTL_BUILD)/tb_$$name.vvp tb/tb_$$name.sv $(RTL_SOURCES); \
	  vvp -n $(RTL_BUILD)/tb_$$name.vvp | tee $(RTL_BUILD)/tb_$$name.log; \
	  grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_$$name.log; \
	done

# Presets go in as -P overrides, for example RTL_COSIM_PARAMS="-Ppll_top_cosim.CHANNEL_FRAC=8192".
rtl-cosim:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -s pll_top_cosim $(RTL_COSIM_PARAMS) -o $(RTL_BUILD)/pll_top_cosim.vvp tb/pll_top_cosim.sv $(RTL_SOURCES)
