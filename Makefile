# bulrush-adc: build and test.
#   make            build everything from source (the sequencer and tester for d_cosim,
#                   and a check that the array netlist equals its generator's output)
#   make test       unit tests of the bench scripts, the logic smoke decks, then
#                   `signoff run` on each configuration in signoff/ (the README's test command)
#   make run        convert a few DC inputs at transistor level at tt, the drawn cells extracted:
#                   input, code, ideal code, and the ideal code with the datasheet's gain error
#   make array      regenerate cir/bulrush_array.sp from scripts/gen_array.py
#   make model-records  the model's long records (1024-code linearity over draws, long spectra)
#                   at each corner, from the model bench runs of the last signoff run
#   make plots      the datasheet's plots (doc/*.png) from those records and the power bench
#   make converge   the whole-converter benches at CI's numerics and tightened, at each corner:
#                   doc/notes/convergence.md (scripts/converge.py; not in CI)
#   make impedance  the linearity bench at tt, ss_cold and ff_hot with VREF and VCM from 0.5
#                   and 200 ohm (mk/impedance.mk; not in CI): design note *Reference source impedance*
#   make mismatch20 the linearity bench at tt on 20 mismatch samples: doc/notes/mismatch20.md
#   make noise-check the comparator's noise by a transient with seeded noise sources, beside the
#                   model's estimate (mk/records.mk; neither in CI)
SHELL := /bin/bash
PYTHON ?= python3
NGSPICE ?= ngspice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test unit signoff run array array-check
all: build

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/converge.mk
include mk/impedance.mk
include mk/records.mk

build: cosim tester array-check layout

array:
	$(PYTHON) scripts/gen_array.py > cir/bulrush_array.sp

array-check:
	@$(PYTHON) scripts/gen_array.py | cmp -s - cir/bulrush_array.sp || \
	  { echo "cir/bulrush_array.sp differs from scripts/gen_array.py's output: run make array"; exit 1; }

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test: build unit logic-smoke signoff

signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# the drawn cells run as their extractions (capacitance only, as in signoff/bulrush.toml), the
# others as their schematics
ANALOG_CELLS := bulrush_bootstrap bulrush_array bulrush_dacsw bulrush_comparator
DRAWN_CELLS  := $(filter $(LAYOUT_CELLS),$(ANALOG_CELLS))
run: build
	@mkdir -p build/run
	@for f in benches/demo.sp cir/bulrush_adc.sp; do \
	  sed -e 's|\$$ROOT|$(CURDIR)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' $$f > build/run/$$(basename $$f); done
	@rm -f $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN_CELLS)))
	@signoff extract signoff/bulrush.toml $(DRAWN_CELLS) > build/run/extract.log 2>&1 || { tail -20 build/run/extract.log; exit 1; }
	@for c in $(ANALOG_CELLS); do \
	  if echo " $(DRAWN_CELLS) " | grep -q " $$c "; then f=build/extracted/$$c.spice; else f=cir/$$c.sp; fi; \
	  test -f $$f || { echo "make run: no $$f"; exit 1; }; echo ".include $(CURDIR)/$$f"; done > build/run/cells.sp
	@cd build/run && $(NGSPICE) -b demo.sp > demo.log 2>&1 || { tail -20 demo.log; exit 1; }
	@$(PYTHON) benches/demo_post.py build/run $(DRAWN_CELLS)
