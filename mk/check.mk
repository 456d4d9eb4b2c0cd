# the landing check: build, unit tests, sign-off, pending list

.PHONY: check signoff

check: tools test signoff

signoff: tools
	@command -v signoff >/dev/null || { echo "signoff is not on PATH" >&2; exit 1; }
	signoff run signoff/tx.toml 2>&1 | tee $(BUILD)/signoff.log
	@echo "== signoff/pending"; cat signoff/pending
	@verdict=$$(tail -n 1 $(BUILD)/signoff.log); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "verdict: $$verdict" ;; \
	  *) echo "verdict: $$verdict" >&2; exit 1 ;; \
	esac
