# Logic: the MASH for the loop decks, the calibration logic, their tests, lint and synthesis

# calibration logic, leaves first
LOGIC_SRC := rtl/clock_gate.sv rtl/sync2.sv rtl/sample_sync.sv rtl/reset_sync.sv rtl/gray_count.sv rtl/word_cross.sv \
  rtl/spread.sv rtl/mash.sv rtl/modulus.sv rtl/window.sv rtl/count_check.sv \
  rtl/level_search.sv rtl/band_search.sv rtl/icp_table.sv rtl/tank_trim.sv \
  rtl/sequencer.sv rtl/registers.sv rtl/amelok_logic.sv

# The wrapper comes first so that mash takes its timescale
build/rtl/mash_cosim.vvp: rtl/mash_cosim.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash_cosim.sv rtl/mash.sv

build/rtl/mash_tb.vvp: tests/rtl/mash_tb.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/mash_tb.sv rtl/mash.sv

build/rtl/mash_words.vvp: tests/rtl/mash_words.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/mash_words.sv rtl/mash.sv

# Icarus says "sorry" about constant selects in always_comb; the log keeps that out of the way
build/rtl/logic_tb.vvp: tests/rtl/logic_tb.sv $(LOGIC_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/logic_tb.sv $(LOGIC_SRC) 2> build/rtl/logic_tb.log || { cat build/rtl/logic_tb.log >&2; exit 1; }

build/rtl/count_check_tb.vvp: tests/rtl/count_check_tb.sv rtl/count_check.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/count_check_tb.sv rtl/count_check.sv

build/rtl/crossing_tb.vvp: tests/rtl/crossing_tb.sv $(LOGIC_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/crossing_tb.sv $(LOGIC_SRC) 2> build/rtl/crossing_tb.log || { cat build/rtl/crossing_tb.log >&2; exit 1; }

build/rtl/reset_tb.vvp: tests/rtl/reset_tb.sv $(LOGIC_SRC)
	@mkdir -p build/rtl
	@iverilog -g2012 -o $@ tests/rtl/reset_tb.sv $(LOGIC_SRC) 2> build/rtl/reset_tb.log || { cat build/rtl/reset_tb.log >&2; exit 1; }

.PHONY: rtl-test cosim logic-reset logic-lint logic-synth logic-flops

rtl-test: build/rtl/mash_tb.vvp build/rtl/count_check_tb.vvp build/rtl/logic_tb.vvp build/rtl/crossing_tb.vvp \
  logic-lint logic-synth
	vvp -n build/rtl/mash_tb.vvp
	vvp -n build/rtl/count_check_tb.vvp
	vvp -n build/rtl/logic_tb.vvp
	vvp -n build/rtl/crossing_tb.vvp
	verilator --lint-only -Wall rtl/mash.sv
	verilator --lint-only -Wall rtl/mash_cosim.sv rtl/mash.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/mash.sv; synth -top mash"
	@$(MAKE) --no-print-directory logic-reset | tee build/rtl/reset_result.txt
	@grep -qx 'reset_unknowns = 0' build/rtl/reset_result.txt || { echo "reset test: outputs unknown after reset" >&2; exit 1; }

# Prints exactly one line, reset_unknowns = N, and fails only when the test could not run
logic-reset: build/rtl/reset_tb.vvp
	@vvp -n build/rtl/reset_tb.vvp > build/rtl/reset_tb.out 2>&1 || { cat build/rtl/reset_tb.out >&2; exit 1; }
	@grep -x 'reset_unknowns = [0-9][0-9]*' build/rtl/reset_tb.out || { cat build/rtl/reset_tb.out >&2; exit 1; }

logic-lint:
	verilator --lint-only -Wall --top-module amelok_logic $(LOGIC_SRC)

# read_slang defines SYNTHESIS, so the clock gates are the kit's cell, read from its Liberty as a black box
KIT_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic-synth:
	TMPDIR=/tmp yosys -q -p "read_liberty -lib $(KIT_LIBERTY); read_slang $(LOGIC_SRC); synth -top amelok_logic; check -assert"

# Flip-flops after a generic synthesis: all of them, and those whose clock comes straight from a clock port, so that
# they run in LOCKED. Prints two lines and fails when a count cannot be read.
logic-flops:
	@mkdir -p build/rtl
	@TMPDIR=/tmp yosys -p "read_liberty -lib $(KIT_LIBERTY); read_slang $(LOGIC_SRC); synth -flatten -top amelok_logic; \
	  select -count t:*DFF*; select -count w:ref_clk w:ckdiv w:cktank %u %u %co:+[C] t:*DFF* %i" \
	  > build/rtl/flops.log 2>&1 || { tail -20 build/rtl/flops.log >&2; exit 1; }
	@counts=$$(grep -E '^[0-9]+ objects\.$$' build/rtl/flops.log | cut -d' ' -f1); \
	  set -- $$counts; [ $$# -eq 2 ] || { echo "logic-flops: expected two counts in build/rtl/flops.log" >&2; exit 1; }; \
	  echo "flops = $$1"; echo "flops_ungated = $$2"

cosim: build/rtl/mash_cosim.vvp
	signoff sim $(CONFIG) cosim --corner $(CORNER)

build/rtl/divider_model.vvp: benches/behav/divider_model.sv benches/mash/mash_loaded.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/behav/divider_model.sv benches/mash/mash_loaded.sv rtl/mash.sv
