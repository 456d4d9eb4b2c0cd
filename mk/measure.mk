MEASURE_DIR := tools/measure
MEASURE_OBJ := $(OBJ)/measure
MEASURE_LIB := $(addprefix $(MEASURE_OBJ)/,wave.o cli.o eye.o energy.o)
MEASURE_CASES := tests/cases/measure
EYE_GP := $(MEASURE_DIR)/eye.gp

$(MEASURE_OBJ):
	mkdir -p $@

$(MEASURE_OBJ)/%.o: $(MEASURE_DIR)/%.cpp | $(MEASURE_OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(MEASURE_OBJ)/measure_test.o: CXXFLAGS += -DMEASURE_CASES='"$(MEASURE_CASES)"' -DMEASURE_SCRATCH='"$(MEASURE_OBJ)/scratch"'

$(BIN)/tx_eye: $(MEASURE_OBJ)/tx_eye.o $(MEASURE_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/tx_energy: $(MEASURE_OBJ)/tx_energy.o $(MEASURE_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(MEASURE_OBJ)/measure_test: $(MEASURE_OBJ)/measure_test.o $(MEASURE_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-measure
test-measure: $(MEASURE_OBJ)/measure_test
	$<

BINS += $(BIN)/tx_eye $(BIN)/tx_energy
TESTS += test-measure

-include $(wildcard $(MEASURE_OBJ)/*.d)
