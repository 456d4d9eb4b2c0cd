TABLES_LIB := $(patsubst tools/tables/%.cpp,$(OBJ)/tables/%.o,\
	tools/tables/corners.cpp tools/tables/wrdata.cpp tools/tables/measure.cpp)

$(OBJ)/tables/%.o: tools/tables/%.cpp tools/tables/tables.hpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BIN)/tx_tables: $(TABLES_LIB) $(OBJ)/tables/main.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BIN)/tx_tables_test: $(TABLES_LIB) $(OBJ)/tables/test_tables.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: tables test-tables
tables: $(BIN)/tx_tables
	$(BIN)/tx_tables --limits signoff/tx.limits.toml --work $(BUILD)/tables --out tables

test-tables: $(BIN)/tx_tables_test
	$(BIN)/tx_tables_test

BINS += $(BIN)/tx_tables
TESTS += test-tables
