# Event-driven model around the Verilated logic, its tests and the logic bench. Included from the top Makefile.

MODEL_CXX ?= g++
MODEL_CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
MODEL_CORE := model/params.cpp model/blocks.cpp model/logic.cpp model/loop.cpp model/analysis.cpp
MODEL_MEAS := meas/measure.cpp meas/wrdata.cpp meas/signal.cpp
MODEL_HEADERS := $(wildcard model/*.hpp) $(MEAS_HEADERS)
MODEL_RTL := $(filter-out rtl/mash_cosim.sv,$(wildcard rtl/*.sv))
MODEL_OBJ := build/model/verilated
VERILATOR_ROOT_DIR := $(shell verilator --getenv VERILATOR_ROOT)
MODEL_VERILATED_FLAGS := -isystem $(MODEL_OBJ) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: model-test

# The logic as a C++ library; warnings are the lint's business, not this build's
$(MODEL_OBJ)/Vamelok_logic__ALL.a: $(MODEL_RTL) model/model.mk
	@rm -rf $(MODEL_OBJ) && mkdir -p $(MODEL_OBJ)
	verilator --cc -O3 -Wno-fatal -Wno-lint -Wno-style --top-module amelok_logic --Mdir $(MODEL_OBJ) \
	  --build -j 2 -CFLAGS "-O2" $(MODEL_RTL) > $(MODEL_OBJ)/build.log
	@test -r $(MODEL_OBJ)/libverilated.a

build/bin/amelok-model: model/main.cpp model/rows.cpp model/chip.cpp model/rtl.cpp model/jitter.cpp $(MODEL_CORE) \
  $(MODEL_MEAS) $(MODEL_HEADERS) $(MODEL_OBJ)/Vamelok_logic__ALL.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_VERILATED_FLAGS) -o $@ model/main.cpp model/rows.cpp model/chip.cpp \
	  model/rtl.cpp model/jitter.cpp $(MODEL_CORE) $(MODEL_MEAS) $(MODEL_OBJ)/Vamelok_logic__ALL.a \
	  $(MODEL_OBJ)/libverilated.a -pthread

build/bin/amelok-model-test: model/tests/test_model.cpp $(MODEL_CORE) $(MODEL_MEAS) $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ model/tests/test_model.cpp $(MODEL_CORE) $(MODEL_MEAS)

build/bin/amelok-logic-bench: model/logic_bench.cpp model/chip.cpp model/rtl.cpp $(MODEL_CORE) $(MODEL_MEAS) \
  $(MODEL_HEADERS) $(MODEL_OBJ)/Vamelok_logic__ALL.a
	@mkdir -p $(@D)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $(MODEL_VERILATED_FLAGS) -o $@ model/logic_bench.cpp model/chip.cpp \
	  model/rtl.cpp $(MODEL_CORE) $(MODEL_MEAS) $(MODEL_OBJ)/Vamelok_logic__ALL.a $(MODEL_OBJ)/libverilated.a -pthread

# The product MASH's words with the dither off and on, which the model's copy must match
model-test: build/bin/amelok-model-test build/bin/amelok-model build/rtl/mash_words.vvp
	@rm -rf build/model-test && mkdir -p build/model-test
	vvp -n build/rtl/mash_words.vvp +count=20000 +dither=0 > build/model-test/mash_words_plain.txt
	vvp -n build/rtl/mash_words.vvp +count=20000 +dither=1 > build/model-test/mash_words_dither.txt
	build/bin/amelok-model-test tests/cases/model build/model-test
	bash model/tests/cli_test.sh build/bin/amelok-model tests/cases/model build/model-test
