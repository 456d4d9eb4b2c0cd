# Every check of signoff against the release bars, where nothing may stay open. What stays open
# is printed after the verdict: the items that signoff failed and the project's pending list.
# The run's specification table and values are kept in runs/signoff/ for the datasheet.
.PHONY: release-check
release-check: tools
	@mkdir -p $(BUILD) runs/signoff
	@status=0; \
	tree="$$(git rev-parse --short HEAD 2>/dev/null || echo unknown)$$(git diff --quiet HEAD -- 2>/dev/null || echo ', with changes not committed')"; \
	signoff run signoff/tx.toml --release 2>&1 | tee $(BUILD)/release.log || status=$$?; \
	spec=$(BUILD)/signoff/tx/spec; \
	if [ -s $$spec/values.csv ] && [ -s $$spec/table.md ]; then \
	  cp $$spec/values.csv $$spec/table.md runs/signoff/; \
	  echo "signoff run signoff/tx.toml --release on the tree of commit $$tree" > runs/signoff/source.txt; \
	else echo "release-check: the run left no specification table ($$spec)" >&2; status=1; fi; \
	echo; \
	echo "release-check: items that signoff did not pass"; \
	grep -E '^ +fail ' $(BUILD)/release.log || echo "  none"; \
	echo "release-check: signoff/pending"; \
	grep -vE '^(#|$$)' signoff/pending || echo "  empty"; \
	tail -1 $(BUILD)/release.log; \
	exit $$status
