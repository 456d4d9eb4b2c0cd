SUPPLY_DIR := tools/supply
SUPPLY_OBJ := $(OBJ)/supply
SUPPLY_CASES := tests/cases/supply
SUPPLY_LIB := $(SUPPLY_OBJ)/supply.o $(addprefix $(MEASURE_OBJ)/,wave.o cli.o energy.o)

$(SUPPLY_OBJ):
	mkdir -p $@

$(SUPPLY_OBJ)/%.o: $(SUPPLY_DIR)/%.cpp | $(SUPPLY_OBJ)
	$(CXX) $(CXXFLAGS) -I$(MEASURE_DIR) -MMD -MP -c $< -o $@

$(SUPPLY_OBJ)/supply_test.o: CXXFLAGS += -DSUPPLY_CASES='"$(SUPPLY_CASES)"'

$(BIN)/tx_supply: $(SUPPLY_OBJ)/tx_supply.o $(SUPPLY_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/tx_vsstart: $(SUPPLY_OBJ)/tx_vsstart.o $(SUPPLY_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(SUPPLY_OBJ)/supply_test: $(SUPPLY_OBJ)/supply_test.o $(SUPPLY_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-supply
test-supply: $(SUPPLY_OBJ)/supply_test
	$<

BINS += $(BIN)/tx_supply $(BIN)/tx_vsstart
TESTS += test-supply

-include $(wildcard $(SUPPLY_OBJ)/*.d)
