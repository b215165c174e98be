#!/usr/bin/env python3
"""Lock codes at a corner from the block runs of the model bench and the model."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_behavioural  # noqa: E402
import model  # noqa: E402

PERIOD_PS = 2000.0
NOTE = "whole segment table, as the model and loop benches measure it"


def measure(settings, folder):
    """The model bench's block runs at the corner and the model input built from them. The runs
    are the model and loop benches' own, so where one of them has run, the run cache holds them.
    Returns the input's path, the values and the table runs."""
    path, values = model.measure_blocks(settings, folder)
    return path, values, values["runs"]


def lock_codes(path, folder, period_ps=PERIOD_PS):
    """Each segment's (coarse, fine) where the model locks on path's input, and its registers."""
    text = loop_behavioural.run_model(path, "preset", period_ps, 0.0, folder)
    registers = loop_behavioural.parse_preset(text)
    return loop_behavioural.preset_codes(registers), registers
