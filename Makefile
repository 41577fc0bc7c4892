# wavbolt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test unit signoff stimulus cw pulse enable crossings

# Whole macro at typical, code 8, preamble then 1100
typ:
	signoff sim signoff/wavbolt.toml typ --corner tt

# Other whole-macro benches at one corner (CORNER=tt by default)
CORNER ?= tt
cw pulse enable:
	signoff sim signoff/wavbolt.toml $@ --corner $(CORNER)

stimulus:
	tclsh scripts/stimulus.tcl

# Block benches at the crossings of the specification's ranges, outside CI.
# The tables for doc/crossings.rst are written to build/crossings/tables.rst.
CROSSINGS := ss_low_cold,ff_low_hot,ss_bcs,ff_wcs
crossings:
	signoff sim crossings/crossings.toml rx_d2c dac_nol output \
		--corner $(CROSSINGS) -j 3 --out build/crossings
	tclsh scripts/crossings.tcl build/crossings > build/crossings/tables.rst
	cat build/crossings/tables.rst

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
