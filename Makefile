# wavbolt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ test unit signoff stimulus cw pulse enable start en-phase model trim dsm datasheet layout core-png dac-png nol-png drivers-png crossings yield rating

PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The whole-macro benches simulate the extracted core, which make core writes
EXTRACTED := build/extracted/core.merged.spice
$(EXTRACTED):
	$(MAKE) --no-print-directory core

# Whole macro at typical, code 8, preamble then 1100
typ: $(EXTRACTED)
	signoff sim signoff/wavbolt.toml typ --corner tt

# Other whole-macro benches at one corner (CORNER=tt by default)
CORNER ?= tt
cw pulse enable start model: $(EXTRACTED)
	signoff sim signoff/wavbolt.toml $@ --corner $(CORNER)

# Trim search alone over the 8 fixed-seed mismatch samples of one process
# corner, at 27 C and 1.2 V (CORNER=ss, say)
trim: $(EXTRACTED)
	signoff sim signoff/wavbolt.toml trim --corner $(CORNER) --samples 8 -j 8 --out build/trim
	tclsh scripts/trim_table.tcl build/trim $(CORNER)

# A bitstream at BACKOFF (0, 6 or 12 dB) through the model at one corner
BACKOFF ?= 6
dsm: $(EXTRACTED)
	BACKOFF=$(BACKOFF) signoff sim signoff/wavbolt.toml dsm --corner $(CORNER) --out build/dsm
	@cat build/dsm/spec/dsm/$(CORNER)/command.log

# Yield estimate of the trimmed non-overlap, outside CI: the cw bench at the
# four corners over 32 fixed-seed samples (about 330 CPU-minutes)
YIELD_JOBS ?= 8
# signoff sim exits non-zero when a sample misses a row, which is what the
# estimate is for, so only the script's own reading of the logs can fail
yield: layout
	-signoff sim signoff/wavbolt.toml cw --corner tt,ss,ss_cold,ff --samples 32 -j $(YIELD_JOBS) --out build/yield
	tclsh scripts/yield.tcl build/yield 32 > build/yield/yield.txt
	@cat build/yield/yield.txt

# EN falling 0 to 60 ps after a rising d edge at ff and ss_cold, codes 8
# and 15, outside CI
en-phase: $(EXTRACTED)
	signoff sim signoff/wavbolt.toml en_phase --corner ff,ss_cold -j 2 --out build/en-phase
	@cat build/en-phase/spec/en_phase/ff/command.log build/en-phase/spec/en_phase/ss_cold/command.log

stimulus:
	tclsh scripts/stimulus.tcl

# Drawn blocks. Each is drawn by layout/BLOCK.tcl into build/gds/BLOCK.gds,
# then extracted by make BLOCK. make layout draws and extracts them all.
DRAWN := core dac nol drvp drvn

layout: $(DRAWN)

.PHONY: $(DRAWN) $(addsuffix -gds,$(DRAWN))

$(addsuffix -gds,$(DRAWN)): %-gds:
	@mkdir -p build/gds
	@rm -f build/gds/$*.gds
	$(MAGIC) layout/$*.tcl < /dev/null > build/$*-magic.log 2>&1 || { cat build/$*-magic.log; exit 1; }
	@test -s build/gds/$*.gds || { cat build/$*-magic.log; echo "make: layout/$*.tcl wrote no build/gds/$*.gds"; exit 1; }

# Magic's extraction of block $(1), one device a finger, then the netlist
# with its fingers merged (merge_fingers options $(2)), which the benches
# simulate, matched in the block's own configuration
define merged_extraction
	signoff extract layout/extract.toml $(1)
	mv build/extracted/$(1).spice build/extracted/$(1).fingers.spice
	tclsh scripts/merge_fingers.tcl $(2) build/extracted/$(1).fingers.spice build/extracted/$(1).merged.spice
	signoff extract signoff/$(1).toml $(1)
endef

# Core and dac: every device's fingers merged
core: core-gds
	$(call merged_extraction,core)

dac: dac-gds
	$(call merged_extraction,dac)

# Driver chains, simulated one instance a finger as the schematics have them
drvp: drvp-gds
	signoff extract signoff/drivers.toml drvp

drvn: drvn-gds
	signoff extract signoff/drivers.toml drvn

core-png dac-png nol-png: %-png: %-gds
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/render.py build/gds/$*.gds doc/$*_layout.png

# nol: only the four starving devices merged (the fingers on iref and idac)
NOL_MERGE := -gates iref,idac
nol: nol-gds
	$(call merged_extraction,nol,$(NOL_MERGE))

drivers-png:
	@mkdir -p build/gds
	$(MAGIC) layout/drivers_picture.tcl < /dev/null > build/drivers_picture-magic.log 2>&1 || { cat build/drivers_picture-magic.log; exit 1; }
	$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} layout/render.py build/gds/drivers_picture.gds doc/drivers_layout.png

# Block benches at the crossings of the specification's ranges, outside CI.
# The tables for doc/crossings.rst are written to build/crossings/tables.rst.
CROSSINGS := ss_low_cold,ff_low_hot,ss_bcs,ff_wcs
crossings: core
	signoff sim crossings/crossings.toml rx_d2c dac_nol output \
		--corner $(CROSSINGS) -j 3 --out build/crossings
	tclsh scripts/crossings.tcl build/crossings > build/crossings/tables.rst
	cat build/crossings/tables.rst

# Supply rating outside CI: the largest supply at which every device stress
# row holds at the ff process and -40 C. The switching benches run with VDD
# and VDDPA together, then each supply moved with the other at 1.32 V.
# The nominal part alone: cw would otherwise run its 8 mismatch samples. A
# missed stress row makes signoff sim exit non-zero, which is expected here,
# so only the table's own reading of the logs can fail the target.
RATING_BENCHES := typ pulse cw enable
RATING_SUPPLY ?= 1.14,1.18,1.22,1.24,1.26,1.28,1.30,1.32
RATING_APART ?= 1.20,1.26
RATING_SIM := signoff sim signoff/wavbolt.toml $(RATING_BENCHES) --corner ff --samples 0 -j 2
rating: layout
	rm -rf build/rating
	-$(RATING_SIM) --at vdd=$(RATING_SUPPLY) --out build/rating/both
	-$(RATING_SIM) --at vdd=1.32 --at vddpa=$(RATING_APART) --out build/rating/vddpa
	-$(RATING_SIM) --at vdd=$(RATING_APART) --at vddpa=1.32 --out build/rating/vdd
	tclsh scripts/rating.tcl 1.6 1.32 build/rating $(RATING_BENCHES) > build/rating/table.md
	{ echo "<!-- Written by make rating (scripts/rating.tcl) on commit $$(git rev-parse --short HEAD); do not edit. -->"; cat build/rating/table.md; } > doc/rating.md
	@cat build/rating/table.md

unit:
	tclsh tests/all.tcl

# Only SIGNOFF PASS is signed off; OPEN means every failure is in
# signoff/pending. FAIL and ERROR stop the build.
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		echo "$$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo -dirty)" \
			> build/signoff-$$(basename $$config .toml).commit; \
		signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; status=$$?; \
		cat build/signoff-$$(basename $$config .toml).log; \
		verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
			*) echo "make: $$config ended with '$$verdict' (exit $$status)"; exit 1 ;; \
		esac; \
	done

# doc/datasheet.md and doc/plots from the last signoff runs, named by the
# commit that make signoff stamped
datasheet:
	tclsh scripts/datasheet.tcl

test: unit layout
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory datasheet
