# Logic: the MASH for the loop decks, its test, lint and synthesis

# The wrapper comes first so that mash takes its timescale
build/rtl/mash_cosim.vvp: rtl/mash_cosim.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash_cosim.sv rtl/mash.sv

build/rtl/mash_tb.vvp: tests/rtl/mash_tb.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tests/rtl/mash_tb.sv rtl/mash.sv

.PHONY: rtl-test cosim
rtl-test: build/rtl/mash_tb.vvp
	vvp -n build/rtl/mash_tb.vvp
	verilator --lint-only -Wall rtl/mash.sv
	verilator --lint-only -Wall rtl/mash_cosim.sv rtl/mash.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/mash.sv; synth -top mash"

cosim: build/rtl/mash_cosim.vvp
	signoff sim $(CONFIG) cosim --corner $(CORNER)

build/rtl/divider_model.vvp: benches/behav/divider_model.sv rtl/mash.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/behav/divider_model.sv rtl/mash.sv
