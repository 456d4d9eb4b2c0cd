CPUTABLE_DIR := tools/cputable
CPUTABLE_OBJ := $(OBJ)/cputable
CPUTABLE_LIB := $(CPUTABLE_OBJ)/cputable.o

$(CPUTABLE_OBJ):
	mkdir -p $@

$(CPUTABLE_OBJ)/%.o: $(CPUTABLE_DIR)/%.cpp | $(CPUTABLE_OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(CPUTABLE_OBJ)/cputable_test.o: CXXFLAGS += -DCPUTABLE_CASES='"tests/cases/cputable"' \
	-DCPUTABLE_SCRATCH='"$(CPUTABLE_OBJ)/scratch"'

$(BIN)/tx_cputable: $(CPUTABLE_OBJ)/tx_cputable.o $(CPUTABLE_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(CPUTABLE_OBJ)/cputable_test: $(CPUTABLE_OBJ)/cputable_test.o $(CPUTABLE_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-cputable cputable cpu-record
test-cputable: $(CPUTABLE_OBJ)/cputable_test
	$<

# doc/cpu.rst from a recorded run, whose folder RUN holds cpu/ and signoff/tx/ as build/ does
RUN ?= runs/ci
OUT ?= doc/cpu.rst
cputable: $(BIN)/tx_cputable
	$< --cpu $(RUN)/cpu --signoff $(RUN)/signoff/tx --out $(OUT)

# At the end of .ci/run: the step records and the benches' CPU figures from build/ into runs/ci/,
# and doc/cpu.rst from them. The copy is checked before it replaces the one in runs/ci/.
cpu-record: $(BIN)/tx_cputable
	rm -rf $(BUILD)/ci
	$< --cpu $(BUILD)/cpu --signoff $(BUILD)/signoff/tx --keep $(BUILD)/ci
	rm -rf runs/ci
	mv $(BUILD)/ci runs/ci
	$< --cpu runs/ci/cpu --signoff runs/ci/signoff/tx --out doc/cpu.rst

BINS += $(BIN)/tx_cputable
TESTS += test-cputable

-include $(wildcard $(CPUTABLE_OBJ)/*.d)
