# Logic through the stock OpenROAD flow on sky130hd

PYTHON ?= python3
FLOW_FIGURES := build/flow/figures.txt
FLOW_SOURCES := $(wildcard rtl/*.sv) $(filter-out flow/__pycache__,$(wildcard flow/*))

.PHONY: flow flow-figures

# Two benches may ask at once: the second waits for the lock, then finds the figures current.
flow:
	@mkdir -p build
	@flock build/flow.lock $(MAKE) --no-print-directory -f flow/flow.mk $(FLOW_FIGURES)

# run.py writes the figures file only once the whole run has passed
$(FLOW_FIGURES): $(FLOW_SOURCES)
	$(PYTHON) flow/run.py

flow-figures: flow
	@$(PYTHON) flow/run.py --figures
