# mk/records.mk: design records too long for CI, each written into a design note. Included by the
# top Makefile; paths are relative to the project root. Defines no default goal.
#   make mismatch20     the linearity bench at tt on 20 fixed-seed mismatch samples (design review
#                       G1: none above 1 LSB), MISMATCH_JOBS at once; scripts/mismatch_record.py
#                       writes every sample's figure into doc/notes/mismatch20.md and fails on a
#                       missing sample or one above 1 LSB
#   make noise-check    the model bench at NOISE_CORNERS, then model/noise_check.py on each run:
#                       the comparator's noise by decisions in a transient with seeded noise
#                       sources, beside the model's estimate (design review G4); printed, and kept
#                       in build/noise_check/<corner>.txt for the note *Model: comparator noise from .noise at
#                       the balanced point read meaningless values*
RECORDS_SAVED_GOAL := $(.DEFAULT_GOAL)

MISMATCH_JOBS ?= 4
NOISE_CORNERS ?= ff_hot tt

.PHONY: mismatch20 noise-check
mismatch20: build
	@rm -rf build/signoff/mismatch20
	signoff sim signoff/bulrush.toml linearity --corner tt --samples 20 -j $(MISMATCH_JOBS) \
	  --out build/signoff/mismatch20 > build/mismatch20.log 2>&1 || { tail -20 build/mismatch20.log; exit 1; }
	$(PYTHON) scripts/mismatch_record.py build/signoff/mismatch20 > doc/notes/mismatch20.md.new
	mv doc/notes/mismatch20.md.new doc/notes/mismatch20.md
	@cat doc/notes/mismatch20.md

noise-check: build
	@mkdir -p build/noise_check
	@set -e -o pipefail; for c in $(NOISE_CORNERS); do \
	  echo "== model bench at $$c"; \
	  signoff sim signoff/bulrush.toml model --corner $$c --out build/signoff/noise_$$c > build/noise_check/model_$$c.log 2>&1 \
	    || { tail -20 build/noise_check/model_$$c.log; exit 1; }; \
	  $(PYTHON) model/noise_check.py build/signoff/noise_$$c/spec/model/$$c | tee build/noise_check/$$c.txt; \
	done

ifeq ($(RECORDS_SAVED_GOAL),)
.DEFAULT_GOAL :=
else
.DEFAULT_GOAL := $(RECORDS_SAVED_GOAL)
endif
