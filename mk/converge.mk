# mk/converge.mk: the convergence record of the whole-converter benches (not in CI). Included by
# the top Makefile. `make converge` runs linearity, wake, power and testmode at tt, ss_cold and
# ff_hot at CI's settings and tightened, and writes doc/notes/convergence.md
# (scripts/converge.py). CONVERGE_JOBS runs at once (default 6); a tight linearity run takes
# most of an hour.
CONVERGE_JOBS ?= 6

.PHONY: converge
converge: build
	$(PYTHON) scripts/converge.py --jobs $(CONVERGE_JOBS)
