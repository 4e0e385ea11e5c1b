# ==============================================================================
#  Makefile   Build and test targets of Munvik
# ==============================================================================

SIZING   ?= design/folded_cascode/sizing.tcl
GROUPS   := input_pair sink_mirror cascodes load_mirror tail_mirror bias
CELLS    := $(GROUPS) folded_cascode
PLANNED  := input_pair sink_mirror
MUNVIK   := tclsh bin/munvik
SOURCES  := $(wildcard munvik/*.tcl munvik/*/*.tcl) bin/munvik
TABLES   := build/tables/complete
DESIGNED := signoff/folded_cascode.limits.toml design/folded_cascode/targets.tcl \
            benches/levels.inc

VIEWS    := $(foreach cell,$(CELLS),build/views/$(cell).sch build/views/$(cell).sym)
NETLIST  := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
LAYOUT   := $(foreach cell,$(PLANNED),build/layout/$(cell).gds)

.PHONY: all tables bench-tables design schematic characterise layout check test signoff clean

# ------------------------------------------------------------------------------
#  Main job
# ------------------------------------------------------------------------------

all: tables design schematic layout

# Complete decks are skipped, so a second run builds nothing. Even so the
# check reads every table to form the noise decks, which takes about 30 s,
# so a stamp keeps it to the first run after a change of the sources.
tables: $(TABLES)

$(TABLES): $(SOURCES)
	$(MUNVIK) tables
	touch $@

# Builds the whole table set from nothing in a folder of its own.
bench-tables:
	rm -rf build/bench
	$(MUNVIK) tables --folder build/bench/tables --bench

# The cells are built from the committed sizing, which sign-off holds equal
# to the one that this target writes.
design: build/views/sizing.tcl

build/views/sizing.tcl build/views/sizing.md &: $(SOURCES) $(DESIGNED) $(TABLES)
	$(MUNVIK) size --out build/views

schematic: $(VIEWS) $(NETLIST)

# Every bench at every condition on the schematic, with the offset on its
# mismatch samples. It runs for a long time, so it is no part of all or test.
characterise: tables schematic
	$(MUNVIK) characterise

layout: $(LAYOUT)

build/views/%.sch build/views/%.sym: $(SIZING) $(SOURCES)
	$(MUNVIK) schematic --sizing $(SIZING) --out build/views $*

build/netlist/%.spice: build/views/%.sch build/views/%.sym
	mkdir -p $(HOME)/.xschem
	$(MUNVIK) netlist --views build/views --out build/netlist $*

# The top netlist holds the group subcircuits, read from their own views.
build/netlist/folded_cascode.spice: \
    $(foreach cell,$(GROUPS),build/views/$(cell).sch build/views/$(cell).sym)

build/layout/%.gds: $(SIZING) $(SOURCES)
	$(MUNVIK) layout --sizing $(SIZING) --out build/layout $*

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

check: layout
	status=0; \
	for cell in $(PLANNED); do \
	    $(MUNVIK) check guard_rings --gds build/layout/$$cell.gds \
	        --groups build/layout/$$cell.groups || status=1; \
	done; \
	exit $$status

# Every step runs, so one failure does not hide the next.
test: all
	status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MUNVIK) examples || status=1; \
	$(MAKE) --no-print-directory check || status=1; \
	signoff run signoff/folded_cascode.toml || status=1; \
	exit $$status

signoff: all
	signoff run signoff/folded_cascode.toml

clean:
	rm -rf build
