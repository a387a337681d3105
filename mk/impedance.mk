# mk/impedance.mk: the whole converter with VREF and VCM from the ends of the accepted source range
# (not in CI; CI checks the range on the kickback bench alone). Included by the top Makefile; paths
# are relative to the project root. Targets: impedance, impedance-summary. Defines no default goal.
#   make impedance          the linearity bench, nominal only, at each corner and source resistance,
#                           two runs at once, each in build/signoff/impedance_<corner>_r<ohm>; then
#                           the summary. A run that misses a row is recorded, not stopped.
#   make impedance-summary  prints max_err_lsb, gain_err_pct and the codes of those runs again
#   IMPEDANCE_CORNERS, IMPEDANCE_RSRC (ohm) choose the cases, e.g. IMPEDANCE_RSRC=50 for the reference
# The figures are recorded in the design note *Reference source impedance*.

IMPEDANCE_SAVED_GOAL := $(.DEFAULT_GOAL)

IMPEDANCE_CORNERS ?= tt ss_cold ff_hot
IMPEDANCE_RSRC    ?= 0.5 200
IMPEDANCE_CASES   := $(foreach c,$(IMPEDANCE_CORNERS),$(foreach r,$(IMPEDANCE_RSRC),$(c)-$(r)))
IMPEDANCE_LOGS    := build/impedance

.PHONY: impedance impedance-summary
impedance: build
	@mkdir -p $(IMPEDANCE_LOGS)
	@$(MAKE) --no-print-directory -j2 $(addprefix impedance-case-,$(IMPEDANCE_CASES))
	@$(MAKE) --no-print-directory impedance-summary

# one case: corner-ohm; signoff's exit status is kept beside its log, and the summary judges it
impedance-case-%:
	@rm -f $(IMPEDANCE_LOGS)/$*.log $(IMPEDANCE_LOGS)/$*.rc; \
	  c=$(word 1,$(subst -, ,$*)); r=$(word 2,$(subst -, ,$*)); \
	  echo "impedance: linearity at $$c, VREF and VCM from $$r ohm"; \
	  signoff sim signoff/bulrush.toml linearity --corner $$c --samples 0 --at rsrc=$$r \
	    --out build/signoff/impedance_$${c}_r$$r > $(IMPEDANCE_LOGS)/$*.log 2>&1; \
	  echo $$? > $(IMPEDANCE_LOGS)/$*.rc

# a case with no max_err_lsb (a crash, a failed measure, a missing run) fails the target
impedance-summary:
	@fail=0; for k in $(IMPEDANCE_CASES); do \
	  c=$${k%%-*}; r=$${k#*-}; d=$$(ls -d build/signoff/impedance_$${c}_r$$r/spec/linearity/*/ 2>/dev/null | head -1); \
	  echo "== linearity at $$c, VREF and VCM from $$r ohm: build/signoff/impedance_$${c}_r$$r (signoff exit $$(cat $(IMPEDANCE_LOGS)/$$k.rc 2>/dev/null || echo none))"; \
	  grep -h '^row ' $(IMPEDANCE_LOGS)/$$k.log 2>/dev/null; \
	  if [ -n "$$d" ] && [ -f "$$d/lin_codes.txt" ]; then \
	    $(PYTHON) benches/linearity_post.py $$d || fail=1; \
	  else echo "no codes: the run did not finish"; fail=1; fi; \
	done; exit $$fail

ifeq ($(IMPEDANCE_SAVED_GOAL),)
.DEFAULT_GOAL :=
else
.DEFAULT_GOAL := $(IMPEDANCE_SAVED_GOAL)
endif
