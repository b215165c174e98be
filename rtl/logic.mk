# Tracking logic: Verilator bench, Icarus reset test, Yosys synthesis

LOGIC_RTL   := $(sort $(wildcard rtl/*.sv))
LOGIC_BUILD := build/logic

.PHONY: logic-bench logic-reset logic-synth

logic-bench:
	@mkdir -p $(LOGIC_BUILD)
	@verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --build-jobs 1 \
	  --top-module tb_logic -Mdir $(LOGIC_BUILD)/bench -o tb_logic \
	  $(LOGIC_RTL) tests/logic/line_model.sv tests/logic/tb_logic.sv > $(LOGIC_BUILD)/bench.log 2>&1
	@# the runtime prints its own line after $$finish, so we drop it to keep failures last
	@$(LOGIC_BUILD)/bench/tb_logic +verilator+quiet > $(LOGIC_BUILD)/bench.out; status=$$?; \
	  grep -v '^- ' $(LOGIC_BUILD)/bench.out; exit $$status

logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -s tb_reset -o $(LOGIC_BUILD)/reset.vvp $(LOGIC_RTL) tests/logic/tb_reset.sv 2> $(LOGIC_BUILD)/reset.log
	@vvp -n $(LOGIC_BUILD)/reset.vvp

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	@TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_BUILD)/synth.log \
	  -p "read_slang $(LOGIC_RTL) --top yqs_logic; synth -top yqs_logic; tee -o $(LOGIC_BUILD)/synth_stat.txt stat"
	@grep -E "cells$$" $(LOGIC_BUILD)/synth_stat.txt | head -1
