# yucquadspine: build, benches and sign-off
SHELL := /bin/bash

# Python runs from a virtual environment under build/, on the system's site packages, with gdstk
# installed into it: a system Python that is externally managed refuses pip's installs. The bench
# commands of the sign-off configurations call python3, which the PATH below finds there.
VENV := $(CURDIR)/build/venv
VENV_READY := $(VENV)/.ready
export PATH := $(VENV)/bin:$(PATH)
export VIRTUAL_ENV := $(VENV)
PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CORNERS := tt ss ff
CONFIG := signoff/yucquadspine.toml
export TMPDIR ?= /tmp

.PHONY: all venv lock lock-whole plots test unit blocks pd-aperture segment-load loop-behavioural \
        signoff signoff-segment layout layout-plot quad pending logic-figures clean

all: logic-synth

-include rtl/logic.mk
-include flow/flow.mk

venv: $(VENV_READY)

$(VENV_READY):
	rm -rf $(VENV)
	PATH=$(subst $(VENV)/bin:,,$(PATH)) python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -c 'import numpy' 2>/dev/null || $(VENV)/bin/python3 -m pip install --quiet numpy
	$(VENV)/bin/python3 -c 'import gdstk' 2>/dev/null || $(VENV)/bin/python3 -m pip install --quiet gdstk
	touch $@

# main job: the loop at the typical corner (settling run and transistor limit-cycle run)
lock: venv
	$(PYTHON) benches/loop.py --corner tt --folder build/bench/loop_tt

# the whole loop on transistors at tt from 100 ps off lock, about ten hours; its result is
# recorded in the design notes
lock-whole:
	mkdir -p build
	$(PYTHON) benches/loop.py --corner tt --whole 40 --folder build/bench/loop_whole_tt | tee build/lock_whole_tt.txt

# typical lock transient, from the settling run of `make lock`
plots:
	$(PYTHON) benches/plot_lock.py build/bench/loop_tt/settling doc/plots/lock_tt.png \
	  --title "tt settling run: line and divider behavioural, fitted to the tt line table"

# The model and the logic bench are built first, so that no two jobs build them at once. The
# tests, the block benches and the signoff run then share the cores, with the ngspice runs queued
# for slots (benches/yqsbench.py). The segment-load sweep takes about 20 CPU minutes a corner, so
# it stays a make target whose results are recorded.
test: venv model $(MODEL_BUILD)/test_model $(MODEL_BUILD)/logic_bench layout
	$(MAKE) -j6 --output-sync=target unit logic-figures blocks loop-behavioural flow signoff signoff-segment
	$(MAKE) -s pending

unit: model-test logic-bench-test
	@set -e; for t in benches/tests/test_*.py; do echo "== $$t"; $(PYTHON) $$t; done

blocks:
	$(PYTHON) benches/run_blocks.py

pd-aperture: $(addprefix pd-aperture-,$(CORNERS))
pd-aperture-%:
	$(PYTHON) benches/pd_aperture.py --corner $* --full

segment-load: $(addprefix segment-load-,$(CORNERS))
segment-load-%:
	$(PYTHON) benches/segment_load.py --corner $*

loop-behavioural: model
	$(PYTHON) benches/loop_behavioural.py

logic-figures: logic-bench logic-reset

signoff:
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@! grep -q '^SIGNOFF \(FAIL\|ERROR\)' build/signoff.log

# ten mismatch samples of line and spine at ss, each re-locked in its own run (about 600 CPU s
# and 2.9 GB a sample); not yet in the signoff configuration
quad:
	$(SIGNOFF) sim signoff/quad.toml quad --corner ss --samples 10

# the drawn segment and its schematic less the wire estimates, for its own sign-off
layout:
	$(PYTHON) layout/segment.py
	$(PYTHON) layout/lvs_schematic.py

layout-plot: layout
	$(PYTHON_EXE) layout/plot_segment.py

signoff-segment: layout
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run signoff/yqs_segment.toml | tee build/signoff_segment.log
	@! grep -q '^SIGNOFF \(FAIL\|ERROR\)' build/signoff_segment.log

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
