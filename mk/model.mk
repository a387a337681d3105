# mk/model.mk: long records of the error model, too long for CI. Included by the top Makefile;
# paths are relative to the project root. Target: model-records. Defines no default goal.
#   make model-records                       every model bench run of the last `signoff run`
#   make model-records MODEL_RUNS="build/signoff/NAME/spec/model/tt ..."
# Reads what the model bench printed at each corner (command.log) and the netlist it was given
# (cells.spice); simulates nothing. Writes build/model_records/<corner>/ (CSV and JSON).

MODEL_SAVED_GOAL := $(.DEFAULT_GOAL)

MODEL_RUNS ?= $(patsubst %/command.log,%,$(wildcard build/signoff/bulrush/spec/model/*/command.log))
MODEL_RECORDS_DIR := build/model_records

# make plots RUN="name of the sign-off run": the datasheet's plots (doc/ds_*.png) from the model
# records and the tt runs of the model and power benches of the last `signoff run`
SIGNOFF_SPEC := build/signoff/bulrush/spec

.PHONY: model-records plots
plots:
	@test -n "$(RUN)" || { echo "plots: name the sign-off run: make plots RUN=..."; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py "$(RUN)" $(MODEL_RECORDS_DIR) $(SIGNOFF_SPEC)/model/tt $(SIGNOFF_SPEC)/power/tt

model-records:
	@test -n "$(strip $(MODEL_RUNS))" || { echo "model-records: no model bench run found; run signoff first or set MODEL_RUNS"; exit 1; }
	$(PYTHON) model/records.py $(MODEL_RUNS) --out $(MODEL_RECORDS_DIR)

ifeq ($(MODEL_SAVED_GOAL),)
.DEFAULT_GOAL :=
else
.DEFAULT_GOAL := $(MODEL_SAVED_GOAL)
endif
