LINKTABLE_DIR := tools/linktable
LINKTABLE_OBJ := $(OBJ)/linktable
LINKTABLE_LIB := $(LINKTABLE_OBJ)/linktable.o $(LINKTABLE_OBJ)/slice.o $(OBJ)/model/tables.o $(OBJ)/cal/calmeas.o $(OBJ)/drvcheck/drvcheck.o \
	$(addprefix $(OBJ)/measure/,wave.o cli.o energy.o)

$(LINKTABLE_OBJ):
	mkdir -p $@

$(LINKTABLE_OBJ)/%.o: $(LINKTABLE_DIR)/%.cpp | $(LINKTABLE_OBJ)
	$(CXX) $(CXXFLAGS) -Itools/measure -Itools/cal -Itools/drvcheck -Imodel -MMD -MP -c $< -o $@

$(LINKTABLE_OBJ)/linktable_test.o: CXXFLAGS += -DLINKTABLE_CASES='"tests/cases/linktable"' \
	-DLINKTABLE_SCRATCH='"$(LINKTABLE_OBJ)/scratch"'

$(BIN)/tx_linktable: $(LINKTABLE_OBJ)/tx_linktable.o $(LINKTABLE_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(LINKTABLE_OBJ)/linktable_test: $(LINKTABLE_OBJ)/linktable_test.o $(LINKTABLE_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: test-linktable
test-linktable: $(LINKTABLE_OBJ)/linktable_test
	mkdir -p $(LINKTABLE_OBJ)/scratch
	$<

BINS += $(BIN)/tx_linktable
TESTS += test-linktable

-include $(wildcard $(LINKTABLE_OBJ)/*.d)
