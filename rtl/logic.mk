# Tracking logic: model, logic bench, Icarus reset test, Yosys synthesis

LOGIC_RTL   ?= $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD := build/logic
MODEL_BUILD ?= model/build
MODEL_CASES := tests/cases
VERILATOR_INCLUDE := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)/include

MODEL_CXX      := g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Imodel -isystem $(MODEL_BUILD)/logic -isystem $(VERILATOR_INCLUDE) -isystem $(VERILATOR_INCLUDE)/vltstd
MODEL_LIBS     := $(MODEL_BUILD)/logic/Vyqs_logic__ALL.a $(MODEL_BUILD)/logic/libverilated.a -pthread
MODEL_SOURCES  := model/corner.cpp model/loop.cpp model/runs.cpp
MODEL_HEADERS  := $(wildcard model/*.hpp)

.PHONY: model model-test logic-bench logic-bench-test logic-reset logic-synth logic-equivalence

# the logic, Verilated once for the model, its tests and the logic bench
$(MODEL_BUILD)/logic/Vyqs_logic__ALL.a: $(LOGIC_RTL)
	@mkdir -p $(MODEL_BUILD)
	@verilator --cc --build -j 2 -O3 --x-assign unique --x-initial unique -Wno-fatal -Wno-lint -Wno-style --top-module yqs_logic \
	  -Mdir $(MODEL_BUILD)/logic $(LOGIC_RTL) > $(MODEL_BUILD)/verilate.log 2>&1 \
	  || { cat $(MODEL_BUILD)/verilate.log; exit 1; }

$(MODEL_BUILD)/yqs_model: model/main.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_BUILD)/logic/Vyqs_logic__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ model/main.cpp $(MODEL_SOURCES) $(MODEL_LIBS)

$(MODEL_BUILD)/test_model: model/test_model.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_BUILD)/logic/Vyqs_logic__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ model/test_model.cpp $(MODEL_SOURCES) $(MODEL_LIBS)

$(MODEL_BUILD)/logic_bench: tests/logic/logic_bench.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_BUILD)/logic/Vyqs_logic__ALL.a
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ tests/logic/logic_bench.cpp $(MODEL_SOURCES) $(MODEL_LIBS)

model: $(MODEL_BUILD)/yqs_model

# the model's own tests, then its exit on inputs that are missing or broken
model-test: $(MODEL_BUILD)/test_model $(MODEL_BUILD)/yqs_model
	@$(MODEL_BUILD)/test_model $(MODEL_CASES)
	@status=0; for input in $(MODEL_CASES)/no_such_file.txt $(wildcard $(MODEL_CASES)/bad_*.txt); do \
	  if $(MODEL_BUILD)/yqs_model $$input > /dev/null 2>&1; then \
	    echo "FAIL yqs_model exits 0 on $$input"; status=1; \
	  else echo "ok   yqs_model refuses $$input"; fi; done; exit $$status

# The logic bench's reader of listed misses: a missing, garbled, unbounded or doubled list stops
# it; a listed check that passes, or fails with its figure outside the listed bound, counts as a
# failure, and one that fails inside it as a miss.
logic-bench-test: $(MODEL_BUILD)/logic_bench
	@status=0; for list in $(MODEL_CASES)/no_such_pending.txt $(MODEL_CASES)/pending_garbled.txt \
	  $(MODEL_CASES)/pending_twice.txt $(MODEL_CASES)/pending_no_bound.txt \
	  $(MODEL_CASES)/pending_reversed_bound.txt $(MODEL_CASES)/pending_garbled_bound.txt; do \
	  if $(MODEL_BUILD)/logic_bench $(MODEL_CASES) $$list > /dev/null 2>&1; then \
	    echo "FAIL logic_bench runs on $$list"; status=1; \
	  else echo "ok   logic_bench refuses $$list"; fi; done; \
	out=$$($(MODEL_BUILD)/logic_bench $(MODEL_CASES) $(MODEL_CASES)/pending_listed_passes.txt); \
	if echo "$$out" | grep -q '^FAIL listed miss "registers tt 470 MHz" registers passes' \
	  && ! echo "$$out" | grep -q '^failures = 0$$'; then echo "ok   logic_bench fails a listed check that passes"; \
	else echo "FAIL logic_bench let a listed check that passes go"; status=1; fi; \
	out=$$($(MODEL_BUILD)/logic_bench $(MODEL_CASES) $(MODEL_CASES)/pending_outside_bound.txt); \
	if echo "$$out" | grep -q '^FAIL band crossing ss 450 MHz .*exchange seen: .*figure 0 outside its listed bound \[1, 4\]$$' \
	  && ! echo "$$out" | grep -q '^failures = 0$$'; then echo "ok   logic_bench fails a listed check outside its bound"; \
	else echo "FAIL logic_bench let a listed check outside its bound go"; status=1; fi; \
	out=$$($(MODEL_BUILD)/logic_bench $(MODEL_CASES) $(MODEL_CASES)/pending_inside_bound.txt); \
	if echo "$$out" | grep -q '^MISS band crossing ss 450 MHz .*exchange seen: ' \
	  && echo "$$out" | grep -q '^listed misses: 1 of the design, 0 whose'; then echo "ok   logic_bench counts a listed check inside its bound"; \
	else echo "FAIL logic_bench did not count a listed check inside its bound"; status=1; fi; exit $$status

# Closed loops around the model. The bench exits non-zero only when it cannot run; its failures
# are counted in its last line.
logic-bench:
	@mkdir -p $(MODEL_BUILD)
	@$(MAKE) -s $(MODEL_BUILD)/logic_bench > $(MODEL_BUILD)/bench-build.log 2>&1 \
	  || { cat $(MODEL_BUILD)/bench-build.log; exit 1; }
	@$(MODEL_BUILD)/logic_bench $(MODEL_CASES) signoff/pending

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -s tb_reset -o $(LOGIC_BUILD)/reset.vvp $(LOGIC_RTL) tests/logic/tb_reset.sv 2> $(LOGIC_BUILD)/reset.log
	@vvp -n $(LOGIC_BUILD)/reset.vvp

# the kit's clock gate and mux cells come in as black boxes from its Liberty view
LOGIC_LIBERTY := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	@TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_BUILD)/synth.log \
	  -p "read_liberty -lib $(LOGIC_LIBERTY); read_slang $(LOGIC_RTL) --top yqs_logic; synth -top yqs_logic" \
	  -p "tee -o $(LOGIC_BUILD)/synth_stat.txt stat"
	@grep -E "cells$$" $(LOGIC_BUILD)/synth_stat.txt | head -1

# The logic against the rtl folder of an earlier commit, in Yosys. Every signal found by name in
# both is asserted equal, so that the induction step holds over the matched registers, and the base
# case starts from reset. Both sides read the synthesis branch of the RTL, with the kit's cells
# taken from a stand-in file, since sat cannot step a gated clock. The proof therefore holds the
# next-state functions and the clock gates' enables equal, not the gating itself. The decision
# selects' own select inputs are left unmatched, since a block may take the decision only while it
# moves, when the two next values differ; the values they select are still matched.
EQUIVALENCE_BASE ?= HEAD
EQUIVALENCE_CELLS := rtl/equivalence/kit_cells.sv

logic-equivalence:
	@rm -rf $(LOGIC_BUILD)/reference && mkdir -p $(LOGIC_BUILD)/reference
	@git archive $(EQUIVALENCE_BASE) rtl | tar -x -C $(LOGIC_BUILD)/reference
	@TMPDIR=/tmp TERM=xterm yosys -q \
	  -p "read_slang $(LOGIC_RTL) $(EQUIVALENCE_CELLS) --top yqs_logic; proc; flatten" \
	  -p "tee -q -o $(LOGIC_BUILD)/select_inputs.list select -list w:*_select.decision w:*.u_mux.S"
	@sed 's|^yqs_logic/||' $(LOGIC_BUILD)/select_inputs.list > $(LOGIC_BUILD)/select_inputs.txt
	@test -s $(LOGIC_BUILD)/select_inputs.txt
	@TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_BUILD)/equivalence.log \
	  -p "read_slang $$(echo $(LOGIC_BUILD)/reference/rtl/*.sv) $(EQUIVALENCE_CELLS) --top yqs_logic; proc; flatten" \
	  -p "rename yqs_logic gold; design -stash gold" \
	  -p "read_slang $(LOGIC_RTL) $(EQUIVALENCE_CELLS) --top yqs_logic; proc; flatten; rename yqs_logic gate" \
	  -p "design -copy-from gold -as gold gold; async2sync" \
	  -p "equiv_make -blacklist $(LOGIC_BUILD)/select_inputs.txt -make_assert gold gate equiv; hierarchy -top equiv" \
	  -p "sat -verify -tempinduct -prove-asserts -set-init-zero -set-at 1 rst_n 0 -maxsteps 4 equiv"
	@echo "yqs_logic equivalent to $(EQUIVALENCE_BASE)"
