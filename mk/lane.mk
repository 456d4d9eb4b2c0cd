.PHONY: lane

# The transistor lane at one corner through signoff: its figures go to runs/ and its far-end eye
# to doc/. The record is kept when a row is missed, so that the figure can be read. Each corner and
# channel has its own signoff folder, so that lanes can run side by side.
LANE_OUT = $(BUILD)/signoff/lane_$(CORNER)_$(CHANNEL)
LANE_RUN = $(LANE_OUT)/spec/lane/$(CORNER)
LANE_RECORD = runs/lane_$(CORNER)_$(CHANNEL).txt
lane: tools
	@mkdir -p runs $(BUILD)
	@status=0; \
	CHANNEL=$(CHANNEL) signoff sim signoff/tx.toml lane --corner $(CORNER) --out $(LANE_OUT) > $(BUILD)/lane_$(CORNER)_$(CHANNEL).log 2>&1 \
	  || status=$$?; \
	cat $(BUILD)/lane_$(CORNER)_$(CHANNEL).log; \
	test -s $(LANE_RUN)/figures.txt || { echo "lane: no figures, see $(LANE_RUN)/command.log" >&2; exit 1; }; \
	{ echo "# command: make lane CORNER=$(CORNER) CHANNEL=$(CHANNEL) (signoff sim signoff/tx.toml lane --corner $(CORNER)), signoff exit status $$status"; \
	  echo "# corner $(CORNER), $(CHANNEL) channel, schematic (transistors); model_* figures from the link model on the same bits and codes"; \
	  cat $(LANE_RUN)/figures.txt; } > $(LANE_RECORD); \
	gnuplot -e "data='$(LANE_RUN)/eye.txt'; out='doc/eye_$(CORNER)_$(CHANNEL).png'; heading='lane, $(CORNER), $(CHANNEL) channel, schematic'" \
	  tools/measure/eye.gp; \
	echo "record: $(LANE_RECORD), eye plot: doc/eye_$(CORNER)_$(CHANNEL).png"; \
	grep -E '^(bits|errors|eye_height_mv|eye_width_ui|model_eye_height_mv|eye_height_error_pct|post_code|pu_code|pd_code) = ' $(LANE_RECORD)

# the lane at ss at both ends of the logic's output window (runs/flow.txt from make flow, and the
# nominal lane's arrival from make lane CORNER=ss), recorded in runs/lane_window_ss_{early,late}.txt
.PHONY: lane-window
lane-window: tools
	bench/window/run.sh

# the transistor lane on the link model's worst-case sequence (bench lane_worst), its figures to
# runs/lane_worst_$(CORNER).txt and its far-end eye to doc/eye_worst_$(CORNER).png
.PHONY: lane-worst
LANE_WORST_OUT = $(BUILD)/signoff/lane_worst_$(CORNER)
LANE_WORST_RUN = $(LANE_WORST_OUT)/spec/lane_worst/$(CORNER)
lane-worst: tools
	@mkdir -p runs $(BUILD)
	@status=0; \
	signoff sim signoff/tx.toml lane_worst --corner $(CORNER) --out $(LANE_WORST_OUT) > $(BUILD)/lane_worst_$(CORNER).log 2>&1 \
	  || status=$$?; \
	cat $(BUILD)/lane_worst_$(CORNER).log; \
	test -s $(LANE_WORST_RUN)/figures.txt || { echo "lane-worst: no figures, see $(LANE_WORST_RUN)/command.log" >&2; exit 1; }; \
	{ echo "# command: make lane-worst CORNER=$(CORNER) (signoff sim signoff/tx.toml lane_worst --corner $(CORNER)), signoff exit status $$status"; \
	  cat $(LANE_WORST_RUN)/figures.txt; } > runs/lane_worst_$(CORNER).txt; \
	gnuplot -e "data='$(LANE_WORST_RUN)/eye.txt'; out='doc/eye_worst_$(CORNER).png'; heading='lane on the worst-case sequence, $(CORNER), long channel, schematic'" \
	  tools/measure/eye.gp; \
	echo "record: runs/lane_worst_$(CORNER).txt, eye plot: doc/eye_worst_$(CORNER).png"
