# yucquadspine: build, benches and sign-off
SHELL := /bin/bash

PYTHON ?= python3
SIGNOFF ?= signoff
CORNERS := tt ss ff
CONFIG := signoff/yucquadspine.toml
export TMPDIR ?= /tmp

.PHONY: all lock test unit blocks pd-aperture segment-load loop-behavioural \
        signoff pending logic-figures clean

all: logic-synth

-include rtl/logic.mk

# main job: the closed transistor loop at the typical corner
lock:
	$(PYTHON) benches/loop.py --corner tt

test: unit logic-figures blocks pd-aperture segment-load loop-behavioural signoff pending

unit:
	@set -e; for t in benches/tests/test_*.py; do echo "== $$t"; $(PYTHON) $$t; done

blocks:
	$(PYTHON) benches/run_blocks.py

pd-aperture:
	@set -e; for c in $(CORNERS); do $(PYTHON) benches/pd_aperture.py --corner $$c; done

segment-load:
	@set -e; for c in $(CORNERS); do $(PYTHON) benches/segment_load.py --corner $$c; done

loop-behavioural:
	$(PYTHON) benches/loop_behavioural.py

logic-figures: logic-bench logic-reset

signoff:
	mkdir -p build
	set -o pipefail; $(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@! grep -q '^SIGNOFF \(FAIL\|ERROR\)' build/signoff.log

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
