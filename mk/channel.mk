CHANNEL_DIR := tools/channel
CHANNEL_OBJ := $(OBJ)/channel
CHANNEL_RUN := $(BUILD)/channel
CHANNEL_ROUTES := short long
CHANNEL_CASES := tests/cases/channel
CHANNEL_AC := $(foreach route,$(CHANNEL_ROUTES),$(CHANNEL_RUN)/$(route)-ac/s21.txt)
CHANNEL_PULSE := $(foreach route,$(CHANNEL_ROUTES),$(CHANNEL_RUN)/$(route)-pulse/pulse.txt)

$(CHANNEL_OBJ):
	mkdir -p $@

$(CHANNEL_OBJ)/%.o: $(CHANNEL_DIR)/%.cpp | $(CHANNEL_OBJ)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(CHANNEL_OBJ)/channel_test.o: CXXFLAGS += -DCHANNEL_CASES='"$(CHANNEL_CASES)"'

$(BIN)/tx_channel: $(CHANNEL_OBJ)/main.o $(CHANNEL_OBJ)/channel.o | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@ -lfftw3

$(CHANNEL_OBJ)/channel_test: $(CHANNEL_OBJ)/channel_test.o $(CHANNEL_OBJ)/channel.o
	$(CXX) $(CXXFLAGS) $^ -o $@ -lfftw3

# the decks are committed, so they are rewritten only on request
.PHONY: channel-decks
channel-decks: $(BIN)/tx_channel
	for route in $(CHANNEL_ROUTES); do $(BIN)/tx_channel deck $$route > bench/channel/$$route.sp; done

$(CHANNEL_RUN)/%-ac/s21.txt: bench/channel/%.sp $(BIN)/tx_channel bench/lib/ngspice.sh bench/lib/rules.sp
	@mkdir -p $(@D)
	$(BIN)/tx_channel bench ac $* $(CURDIR) > $(@D)/deck.sp
	bench/lib/ngspice.sh $(@D) deck.sp

$(CHANNEL_RUN)/%-pulse/pulse.txt: bench/channel/%.sp $(BIN)/tx_channel bench/lib/ngspice.sh bench/lib/rules.sp
	@mkdir -p $(@D)
	$(BIN)/tx_channel bench pulse $* $(CURDIR) > $(@D)/deck.sp
	bench/lib/ngspice.sh $(@D) deck.sp $$($(BIN)/tx_channel stop $*)

.PHONY: test-channel
test-channel: $(CHANNEL_OBJ)/channel_test $(BIN)/tx_channel $(CHANNEL_AC) $(CHANNEL_PULSE)
	$(CHANNEL_OBJ)/channel_test
	for route in $(CHANNEL_ROUTES); do \
	  $(BIN)/tx_channel check-deck $$route bench/channel/$$route.sp; \
	  $(BIN)/tx_channel check-ac $$route $(CHANNEL_RUN)/$$route-ac/s21.txt; \
	  $(BIN)/tx_channel check-pulse $$route $(CHANNEL_RUN)/$$route-pulse/pulse.txt; \
	done

.PHONY: channel-plot
channel-plot: $(BIN)/tx_channel $(CHANNEL_AC) $(CHANNEL_DIR)/loss.gp
	for route in $(CHANNEL_ROUTES); do $(BIN)/tx_channel s21 $$route > $(CHANNEL_RUN)/$$route-analytic.txt; done
	gnuplot -e "run='$(CHANNEL_RUN)'; out='doc/channel_loss.png'" $(CHANNEL_DIR)/loss.gp

BINS += $(BIN)/tx_channel
TESTS += test-channel

-include $(wildcard $(CHANNEL_OBJ)/*.d)
