NETCHECK_DIR := tools/netcheck
NETCHECK_OBJ := $(OBJ)/netcheck
NETCHECK_LIB := $(NETCHECK_OBJ)/netcheck.o

# bench/channel/*.sp and bench/farend.sp are left out, because they model the board, package and far end
NETCHECK_FILES := $(sort $(wildcard cells/*.sp)) bench/lib/clocks.sp bench/sertiming/load_standin.sp
NETCHECK_SUPPLIES := vssb

$(NETCHECK_OBJ):
	mkdir -p $@

$(NETCHECK_OBJ)/%.o: $(NETCHECK_DIR)/%.cpp | $(NETCHECK_OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(NETCHECK_OBJ)/netcheck_test.o: CXXFLAGS += -DNETCHECK_CASES='"tests/cases/netcheck"'

$(BIN)/tx_netcheck: $(NETCHECK_OBJ)/tx_netcheck.o $(NETCHECK_LIB) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(NETCHECK_OBJ)/netcheck_test: $(NETCHECK_OBJ)/netcheck_test.o $(NETCHECK_LIB)
	$(CXX) $(CXXFLAGS) $^ -o $@

.PHONY: netcheck test-netcheck
netcheck: $(BIN)/tx_netcheck
	$< --supply $(NETCHECK_SUPPLIES) $(NETCHECK_FILES)

test-netcheck: $(NETCHECK_OBJ)/netcheck_test
	$<

BINS += $(BIN)/tx_netcheck
TESTS += netcheck test-netcheck

-include $(wildcard $(NETCHECK_OBJ)/*.d)
