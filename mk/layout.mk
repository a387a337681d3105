# mk/layout.mk: the drawn cells (Magic, the kit's device generators). Included by the top
# Makefile; paths are relative to the project root. Target: layout. Defines no default goal.
#   make layout     build/layout/CELL.gds from layout/CELL.tcl, for every drawn cell
#   make layout-png doc/CELL.png, the picture of every drawn cell (scripts/layout_png.py, KLayout's
#                   module in $PYTHON_EXE); committed, not run by CI
# Magic in batch reads the script and stops at its `quit -noprompt`; on a Tcl error it would
# wait for a console, so stdin is closed, the old GDS removed first and the new one checked for.

LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

MAGIC        ?= magic
MAGICRC      ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR   := build/layout
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/bulrush_*.tcl))

PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(LAYOUT_CELLS)))

layout-png: layout
	@for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/$$c.gds doc/$$c.png || exit 1; done

$(LAYOUT_DIR)/%.gds: layout/%.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
	  < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/$*.log; echo "magic wrote no $@"; exit 1; }
	@! grep -E "^Error|problems occurred" $(LAYOUT_DIR)/$*.log || { echo "magic reported a problem"; rm -f $@; exit 1; }

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
