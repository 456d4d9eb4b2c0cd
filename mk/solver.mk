SOLVER_DIR := tools/solver
SOLVER_OBJ := $(OBJ)/solver
SOLVER_CASES := tests/cases/solver
SOLVER_LIB := $(SOLVER_OBJ)/solver.o $(addprefix $(MEASURE_OBJ)/,wave.o cli.o)

$(SOLVER_OBJ):
	mkdir -p $@

$(SOLVER_OBJ)/%.o: $(SOLVER_DIR)/%.cpp | $(SOLVER_OBJ)
	$(CXX) $(CXXFLAGS) -I$(MEASURE_DIR) -MMD -MP -c $< -o $@

$(SOLVER_OBJ)/solver_test.o: CXXFLAGS += -DSOLVER_CASES='"$(SOLVER_CASES)"'

$(BIN)/tx_solver: $(SOLVER_OBJ)/tx_solver.o $(SOLVER_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(SOLVER_OBJ)/solver_test: $(SOLVER_OBJ)/solver_test.o $(SOLVER_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-solver test-solver-settings
test-solver: $(SOLVER_OBJ)/solver_test
	$<

test-solver-settings:
	$(SOLVER_DIR)/settings_test.sh

BINS += $(BIN)/tx_solver
TESTS += test-solver test-solver-settings

-include $(wildcard $(SOLVER_OBJ)/*.d)
