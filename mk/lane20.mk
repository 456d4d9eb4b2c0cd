.PHONY: lane20

# The transistor lane at 20 Gb/s and one corner through signoff, on the long channel: its figures go
# to runs/ and its far-end eye to doc/. The record is kept when the lane has errors, and when the
# bench stops it holds the reason, because the rows are stretch rows read at every corner.
LANE20_OUT = $(BUILD)/signoff/lane20_$(CORNER)
LANE20_RUN = $(LANE20_OUT)/spec/lane20/$(CORNER)
LANE20_RECORD = runs/lane20_$(CORNER)_long.txt
lane20: tools
	@mkdir -p runs $(BUILD)
	@status=0; \
	signoff sim signoff/tx.toml lane20 --corner $(CORNER) --out $(LANE20_OUT) > $(BUILD)/lane20_$(CORNER).log 2>&1 \
	  || status=$$?; \
	cat $(BUILD)/lane20_$(CORNER).log; \
	if [ ! -s $(LANE20_RUN)/lane20_figures.txt ]; then \
	  { echo "# command: make lane20 CORNER=$(CORNER) (signoff sim signoff/tx.toml lane20 --corner $(CORNER)), signoff exit status $$status"; \
	    echo "# corner $(CORNER), long channel, 20 Gb/s, schematic (transistors): the bench stopped before its figures"; \
	    sed 's/^/# /' $(BUILD)/lane20_$(CORNER).log; } > $(LANE20_RECORD); \
	  echo "lane20: no figures, see $(LANE20_RUN)/command.log (record: $(LANE20_RECORD))" >&2; exit 1; \
	fi; \
	{ echo "# command: make lane20 CORNER=$(CORNER) (signoff sim signoff/tx.toml lane20 --corner $(CORNER)), signoff exit status $$status"; \
	  echo "# corner $(CORNER), long channel, 20 Gb/s, schematic (transistors); model_* figures from the link model at 20 Gb/s on the same bits and codes"; \
	  cat $(LANE20_RUN)/lane20_figures.txt; } > $(LANE20_RECORD); \
	gnuplot -e "data='$(LANE20_RUN)/eye.txt'; out='doc/eye20_$(CORNER)_long.png'; heading='lane at 20 Gb/s, $(CORNER), long channel, schematic'" \
	  tools/measure/eye.gp; \
	echo "record: $(LANE20_RECORD), eye plot: doc/eye20_$(CORNER)_long.png"; \
	grep -E '^(bits|errors|eye_height_mv|eye_width_ui|model_eye_height_mv|eye_height_error_pct|post_code|pu_code|pd_code) = ' $(LANE20_RECORD)
