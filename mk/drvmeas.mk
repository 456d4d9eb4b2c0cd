DRVMEAS_DIR := tools/drvmeas
DRVMEAS_OBJ := $(OBJ)/drvmeas
DRVMEAS_LIB := $(addprefix $(DRVMEAS_OBJ)/,drvmeas.o deemph.o wake.o mismatch.o) $(OBJ)/measure/wave.o $(OBJ)/measure/cli.o

$(DRVMEAS_OBJ):
	mkdir -p $@

$(DRVMEAS_OBJ)/%.o: $(DRVMEAS_DIR)/%.cpp | $(DRVMEAS_OBJ)
	$(CXX) $(CXXFLAGS) -Itools/measure -MMD -MP -c $< -o $@

$(DRVMEAS_OBJ)/drvmeas_test.o: CXXFLAGS += -DDRVMEAS_CASES='"tests/cases/drvmeas"'

$(BIN)/tx_drvmeas: $(DRVMEAS_OBJ)/tx_drvmeas.o $(DRVMEAS_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(DRVMEAS_OBJ)/drvmeas_test: $(DRVMEAS_OBJ)/drvmeas_test.o $(DRVMEAS_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-drvmeas
test-drvmeas: $(DRVMEAS_OBJ)/drvmeas_test
	$<

BINS += $(BIN)/tx_drvmeas
TESTS += test-drvmeas

-include $(wildcard $(DRVMEAS_OBJ)/*.d)
