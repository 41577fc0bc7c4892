# wavbolt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test unit signoff stimulus cw pulse enable

# Whole macro at typical, code 8, preamble then 1100
typ:
	signoff sim signoff/wavbolt.toml typ --corner tt

# Other whole-macro benches at one corner (CORNER=tt by default)
CORNER ?= tt
cw pulse enable:
	signoff sim signoff/wavbolt.toml $@ --corner $(CORNER)

stimulus:
	tclsh scripts/stimulus.tcl

unit:
	tclsh tests/all.tcl

# Only SIGNOFF PASS is signed off; OPEN means every failure is in
# signoff/pending. FAIL and ERROR stop the build.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
			*) echo "make: $$config ended with '$$verdict' (exit $$status)"; exit 1 ;; \
		esac; \
	done

test: unit
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'
	$(MAKE) --no-print-directory signoff
