# mk/logic.mk: the sequencer's and the test-mode tester's d_cosim libraries (ngspice vlnggen,
# Verilator) and the logic smoke runs. Included by the top Makefile; every path is relative to
# the project root. Targets: cosim, tester, logic-smoke. Defines no default goal.

LOGIC_SAVED_GOAL := $(.DEFAULT_GOAL)

NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp
COSIM_DIR       := build/cosim
LOGIC_SMOKE_DIR := build/logic_smoke

SEQ_SRC := rtl/bulrush_cosim.v rtl/bulrush_seq.sv
TST_SRC := benches/tester/bulrush_tester_cosim.v benches/tester/bulrush_tester.sv

# logic_vlnggen(top, sources, library, input ports, output ports)
# vlnggen writes <top>.so in the current folder and exits 0 even on failure, so the library
# is checked for. Its shim reads ports in the order of the generated header: that order is
# checked, since the d_cosim node lists in the decks depend on it. The library is then
# relinked to export Cosim_setup alone: both libraries hold the same Verilator classes
# (prefix Vlng) and d_cosim opens them RTLD_GLOBAL, so unrelinked the second library's calls
# bind to the first one's model (seen: the sequencer never ran beside the tester).
define logic_vlnggen
	rm -rf $(COSIM_DIR)/$(1)_obj_dir $(COSIM_DIR)/$(1).so $(3)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) -- vlnggen --top-module $(1) $(abspath $(2)) > $(1).log 2>&1
	test -f $(COSIM_DIR)/$(1).so || { cat $(COSIM_DIR)/$(1).log; exit 1; }
	test "$$(grep VL_DATA $(COSIM_DIR)/$(1)_obj_dir/inputs.h | tr -d '\n')" = '$(4)' \
	  || { echo "$(1): unexpected input port list"; exit 1; }
	test "$$(grep VL_DATA $(COSIM_DIR)/$(1)_obj_dir/outputs.h | tr -d '\n')" = '$(5)' \
	  || { echo "$(1): unexpected output port list"; exit 1; }
	printf '{ global: Cosim_setup; local: *; };\n' > $(COSIM_DIR)/$(1).map
	cd $(COSIM_DIR)/$(1)_obj_dir && $(CXX) -shared -Wl,--version-script=../$(1).map \
	  -Wl,-Bsymbolic verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
	  -pthread -o ../$(1).relinked.so
	rm -f $(COSIM_DIR)/$(1).so
	mv $(COSIM_DIR)/$(1).relinked.so $(3)
endef

.PHONY: cosim tester logic-smoke

cosim: $(COSIM_DIR)/bulrush_cosim.so

tester: $(COSIM_DIR)/bulrush_tester.so

$(COSIM_DIR)/bulrush_cosim.so: $(SEQ_SRC) mk/logic.mk
	$(call logic_vlnggen,bulrush_cosim,$(SEQ_SRC),$@,VL_DATA(8$(,)in$(,)7$(,)0),VL_DATA(8$(,)out_a$(,)1$(,)0)VL_DATA($(,)out_b$(,)31$(,)0))

$(COSIM_DIR)/bulrush_tester.so: $(TST_SRC) mk/logic.mk
	$(call logic_vlnggen,bulrush_tester_cosim,$(TST_SRC),$@,VL_DATA(16$(,)in$(,)12$(,)0),VL_DATA($(,)out$(,)21$(,)0))

, := ,

# Smoke runs: two Icarus benches (1024 codes, metastable, reset, R1; the tester's four phases
# and its window-edge flag) and two ngspice decks through d_cosim. Each prints smoke_failures = N.
LOGIC_SMOKE_RUNS := seq_tb tester_tb tester_tb_edge seq_convert tester_run

logic-smoke: cosim tester
	@mkdir -p $(LOGIC_SMOKE_DIR)
	$(IVERILOG) -g2012 -I tests/logic_smoke -o $(LOGIC_SMOKE_DIR)/seq_tb.vvp tests/logic_smoke/seq_tb.sv rtl/bulrush_seq.sv
	$(VVP) -n $(LOGIC_SMOKE_DIR)/seq_tb.vvp > $(LOGIC_SMOKE_DIR)/seq_tb.log 2>&1
	$(IVERILOG) -g2012 -I tests/logic_smoke -o $(LOGIC_SMOKE_DIR)/tester_tb.vvp tests/logic_smoke/tester_tb.sv \
	  benches/tester/bulrush_tester.sv rtl/bulrush_seq.sv
	$(VVP) -n $(LOGIC_SMOKE_DIR)/tester_tb.vvp > $(LOGIC_SMOKE_DIR)/tester_tb.log 2>&1
	$(IVERILOG) -g2012 -I tests/logic_smoke -P tester_tb.E9=3.0 -P tester_tb.EXP_EDGE=4 -P tester_tb.W1=4 \
	  -P tester_tb.W2=52 -P tester_tb.W3=34 -P tester_tb.W4=52 \
	  -o $(LOGIC_SMOKE_DIR)/tester_tb_edge.vvp tests/logic_smoke/tester_tb.sv \
	  benches/tester/bulrush_tester.sv rtl/bulrush_seq.sv
	$(VVP) -n $(LOGIC_SMOKE_DIR)/tester_tb_edge.vvp > $(LOGIC_SMOKE_DIR)/tester_tb_edge.log 2>&1
	$(NGSPICE) -b tests/logic_smoke/seq_convert.sp > $(LOGIC_SMOKE_DIR)/seq_convert.log 2>&1
	$(NGSPICE) -b tests/logic_smoke/tester_run.sp > $(LOGIC_SMOKE_DIR)/tester_run.log 2>&1
	@bad=0; for r in $(LOGIC_SMOKE_RUNS); do \
	  line=$$(grep -a '^smoke_failures = ' $(LOGIC_SMOKE_DIR)/$$r.log | tail -1); \
	  echo "$$r: $${line:-no result}"; \
	  if [ "$$line" != "smoke_failures = 0" ]; then \
	    grep -a 'FAIL' $(LOGIC_SMOKE_DIR)/$$r.log; bad=1; fi; \
	done; exit $$bad

ifeq ($(LOGIC_SAVED_GOAL),)
.DEFAULT_GOAL :=
else
.DEFAULT_GOAL := $(LOGIC_SAVED_GOAL)
endif
