RTL_SOURCES := rtl/tx_prbs.sv rtl/tx_ser.sv rtl/tx_src.sv
RTL_TOP := tx_src
LOGIC_SOURCES := rtl/tx_prbs.sv rtl/tx_ser.sv rtl/tx_regs.sv rtl/tx_zcal.sv rtl/tx_ffe.sv \
	rtl/tx_train.sv rtl/tx_top.sv
LOGIC_TOP := tx_top
LOGIC_BENCHES := zcal ffe regs top prbs
LOGIC_BENCH_DIR := tests/rtl
LOGIC_BENCH_OBJ := $(OBJ)/rtl
VERILATOR ?= verilator

WORDS_DIR := tools/words
WORDS_MODEL := $(OBJ)/words
WORDS_OBJ := $(OBJ)/words/harness
WORDS_CASES := tests/cases/words
WORDS_ARCHIVES := $(WORDS_MODEL)/V$(RTL_TOP)__ALL.a $(WORDS_MODEL)/libverilated.a
VERILATOR_INCLUDE = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

PWL_DIR := tools/pwl
PWL_OBJ := $(OBJ)/pwl
PWL_CASES := tests/cases/pwl

# verilated model
$(WORDS_MODEL)/V$(RTL_TOP).mk: $(RTL_SOURCES)
	mkdir -p $(@D)
	$(VERILATOR) --cc -Wall --top-module $(RTL_TOP) --Mdir $(WORDS_MODEL) $(RTL_SOURCES)

# The model's own makefile compiles it with its own optimisation flags and never adds
# -march=native.
$(WORDS_ARCHIVES) &: $(WORDS_MODEL)/V$(RTL_TOP).mk
	$(MAKE) -C $(WORDS_MODEL) -f V$(RTL_TOP).mk CXX=$(CXX) LINK=$(CXX) $(notdir $(WORDS_ARCHIVES))

# harness and words tool
$(WORDS_OBJ)/%.o: $(WORDS_DIR)/%.cpp $(WORDS_MODEL)/V$(RTL_TOP).mk
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -I$(WORDS_MODEL) -isystem $(VERILATOR_INCLUDE) \
		-isystem $(VERILATOR_INCLUDE)/vltstd -MMD -MP -c $< -o $@

$(WORDS_OBJ)/test.o: CXXFLAGS += -DWORDS_CASES='"$(WORDS_CASES)"'

$(BIN)/tx_words: $(WORDS_OBJ)/main.o $(WORDS_OBJ)/source.o $(WORDS_ARCHIVES) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -pthread -latomic -o $@

$(BIN)/tx_words_test: $(WORDS_OBJ)/test.o $(WORDS_OBJ)/source.o $(WORDS_ARCHIVES) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -pthread -latomic -o $@

# pwl writer
$(PWL_OBJ)/%.o: $(PWL_DIR)/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(PWL_OBJ)/test.o: CXXFLAGS += -DPWL_CASES='"$(PWL_CASES)"'

$(BIN)/tx_pwl: $(PWL_OBJ)/main.o $(PWL_OBJ)/pwl.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/tx_pwl_test: $(PWL_OBJ)/test.o $(PWL_OBJ)/pwl.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

# tests
.PHONY: test-rtl-lint test-logic-lint test-logic-units test-reset test-words test-pwl test-pwl-spice

test-rtl-lint: $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)
	iverilog -g2012 -o /dev/null -s $(RTL_TOP) $(RTL_SOURCES)
	yosys -q -p 'read_slang $(RTL_SOURCES); synth -top $(RTL_TOP); check -assert'

test-logic-lint: $(LOGIC_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module $(LOGIC_TOP) $(LOGIC_SOURCES)
	iverilog -g2012 -o /dev/null -s $(LOGIC_TOP) $(LOGIC_SOURCES)
	yosys -q -p 'read_slang $(LOGIC_SOURCES); synth -top $(LOGIC_TOP); check -assert'

# unit benches in Icarus; every bench runs and the target fails if any of them failed
$(LOGIC_BENCH_OBJ)/tb_%: $(LOGIC_BENCH_DIR)/tb_%.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s tb_$* $(LOGIC_SOURCES) $<

test-logic-units: $(addprefix $(LOGIC_BENCH_OBJ)/tb_,$(LOGIC_BENCHES))
	@failed=""; \
	for bench in $(LOGIC_BENCHES); do \
	  vvp -n $(LOGIC_BENCH_OBJ)/tb_$$bench > $(LOGIC_BENCH_OBJ)/tb_$$bench.log 2>&1 \
	    && grep -q "^tb_$$bench: .* 0 failures" $(LOGIC_BENCH_OBJ)/tb_$$bench.log \
	    || failed="$$failed $$bench"; \
	  grep -E "^(FAIL|tb_)" $(LOGIC_BENCH_OBJ)/tb_$$bench.log || true; \
	done; \
	[ -z "$$failed" ] || { echo "failed unit benches:$$failed" >&2; exit 1; }

# reset test, the command of the reset bench
test-reset: $(LOGIC_SOURCES)
	SIGNOFF_DIR=$(BUILD)/reset bench/reset/run.sh

test-words: $(BIN)/tx_words_test
	$<

test-pwl: $(BIN)/tx_pwl_test
	$<

test-pwl-spice: $(BIN)/tx_words $(BIN)/tx_pwl
	$(PWL_DIR)/spice_check.sh $(BUILD)/pwl_spice

BINS += $(BIN)/tx_words $(BIN)/tx_pwl
TESTS += test-rtl-lint test-logic-lint test-logic-units test-reset test-words test-pwl test-pwl-spice

-include $(wildcard $(WORDS_OBJ)/*.d $(PWL_OBJ)/*.d)
