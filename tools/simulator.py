#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# simulator.py  The model's simulators, built by Verilator, and their runs
# ----------------------------------------------------------------------------

"""Each testbench of the real-number model is compiled once, by 'make model',
into build/model/NAME (the Makefile lists each one's sources). A run passes
plusargs, and fails on a non-zero exit code or an error or fatal message,
which Verilator prints as '%Error' and '%Fatal'.

The model draws its noise and jitter from a generator of its own, so a
Verilator run gives the same bits as an Icarus run of the same sources."""

import re
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
BUILT   = ROOT / "build" / "model"
NAMES   = ("tone", "delay", "replay", "calibration")
TROUBLE = re.compile(r"%(Error|Fatal)\b")


class Failed(Exception):
    pass


def path(name):
    """The built simulator of one testbench."""
    if name not in NAMES:
        raise Failed(f"the model has no testbench {name}")
    found = BUILT / name
    if not found.is_file():
        raise Failed(f"{found} is missing; 'make model' builds it")
    return found


def run(name, plusargs, log):
    """One run of a testbench; its output is written to log and returned."""
    done = subprocess.run([str(path(name)), *plusargs], capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode or TROUBLE.search(text):
        raise Failed(f"the {name} run failed (exit code {done.returncode}); see {log}")
    return text
