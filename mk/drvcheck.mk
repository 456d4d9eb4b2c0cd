DRVCHECK_DIR := tools/drvcheck
DRVCHECK_OBJ := $(OBJ)/drvcheck
DRVCHECK_LIB := $(DRVCHECK_OBJ)/drvcheck.o $(OBJ)/measure/wave.o $(OBJ)/measure/cli.o

$(DRVCHECK_OBJ):
	mkdir -p $@

$(DRVCHECK_OBJ)/%.o: $(DRVCHECK_DIR)/%.cpp | $(DRVCHECK_OBJ)
	$(CXX) $(CXXFLAGS) -Itools/measure -MMD -MP -c $< -o $@

$(DRVCHECK_OBJ)/drvcheck_test.o: CXXFLAGS += -DDRVCHECK_CASES='"tests/cases/drvcheck"'

$(BIN)/tx_drvcheck: $(DRVCHECK_OBJ)/tx_drvcheck.o $(DRVCHECK_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(DRVCHECK_OBJ)/drvcheck_test: $(DRVCHECK_OBJ)/drvcheck_test.o $(DRVCHECK_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-drvcheck
test-drvcheck: $(DRVCHECK_OBJ)/drvcheck_test
	$<

BINS += $(BIN)/tx_drvcheck
TESTS += test-drvcheck

-include $(wildcard $(DRVCHECK_OBJ)/*.d)
