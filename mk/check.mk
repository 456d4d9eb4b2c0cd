# the landing check: build, unit tests, sign-off, pending list

.PHONY: check signoff

# The unit tests and the sign-off run are timed apart into build/cpu/ for the CPU table
# (mk/cpustep.sh); .ci/run times the build.
check: tools
	mk/cpustep.sh test $(MAKE) --no-print-directory test
	mk/cpustep.sh signoff $(MAKE) --no-print-directory signoff

signoff: tools
	@command -v signoff >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }
	signoff run signoff/tx.toml 2>&1 | tee $(BUILD)/signoff.log
	@echo "== signoff/pending"; cat signoff/pending
	@verdict=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "verdict: $$verdict" ;; \
	  *) echo "verdict: $$verdict" >&2; exit 1 ;; \
	esac
