# mk/layout.mk: the drawn capacitor array (Magic, the kit's MiM generator). Included by the top
# Makefile; paths are relative to the project root. Target: layout. Defines no default goal.
#   make layout     build/layout/bulrush_array.gds from layout/bulrush_array.tcl
# Magic in batch reads the script and stops at its `quit -noprompt`; on a Tcl error it would
# wait for a console, so stdin is closed, the old GDS removed first and the new one checked for.

LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/bulrush_array.gds

$(LAYOUT_DIR)/bulrush_array.gds: layout/bulrush_array.tcl
	@mkdir -p $(LAYOUT_DIR)
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bulrush_array.tcl \
	  < /dev/null > $(LAYOUT_DIR)/bulrush_array.log 2>&1 || { tail -20 $(LAYOUT_DIR)/bulrush_array.log; exit 1; }
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/bulrush_array.log; echo "magic wrote no $@"; exit 1; }
	@! grep -E "^Error|problems occurred" $(LAYOUT_DIR)/bulrush_array.log || { echo "magic reported a problem"; rm -f $@; exit 1; }

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
