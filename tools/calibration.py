#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibration.py  Untrimmed offset over the trim range, one sample
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT       = Path(__file__).resolve().parents[1]
TEMPLATE   = ROOT / "benches" / "calibration.sp"
CODES      = 64
MIDDLE     = 32
RESIDUE_V  = 1e-3           # x1 differential left by the servo, OTA still linear
SPAN_V     = (0.72, 0.88)   # DAC1 from -1 to +1 moves the balance by 800 mV

# ngspice prints these and still exits with 0
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|transient op|no such vector", re.I | re.M)


class Failed(Exception):
    pass


def read_pairs(path, columns):
    """Sweep points and values of an ngspice wrdata file, one scale column before each value."""
    if not path.is_file():
        raise Failed(f"{path.name}: not written")
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * columns or not numpy.all(numpy.isfinite(table)):
        raise Failed(f"{path.name}: expected {2 * columns} finite columns")
    return table[:, 0], table[:, 1::2]


def by_code(sweep, values):
    """The values of a code sweep, which must hold every code once, in order."""
    codes = numpy.round(sweep)
    if len(codes) != CODES or numpy.any(codes != numpy.arange(CODES)) or numpy.any(numpy.abs(sweep - codes) > 1e-6):
        raise Failed(f"the sweep holds {len(sweep)} points, not the codes 0 to {CODES - 1}")
    return values


def offset_and_trim(high, low):
    """Offset and trim shifts in V from the balancing inputs in V.

    high holds the balancing input of every code with DAC1 at +1, low the one
    of the middle code at -1. The offset is the input the modulator behaves as
    if it had at zero input, so it is minus their mean. The trim shift of a
    code is the input it adds against the middle code.
    """
    span = high[MIDDLE] - low
    if not SPAN_V[0] < span < SPAN_V[1]:
        raise Failed(f"DAC1 moves the balance by {span * 1e3:.4g} mV, not about 800 mV, so it did not switch")
    return -(high[MIDDLE] + low) / 2, -(high - high[MIDDLE])


def figures(high, low):
    """Offset and trim figures in mV."""
    offset, trim = offset_and_trim(high, low)
    offset, trim = offset * 1e3, trim * 1e3
    steps = numpy.diff(trim)
    half_range = (trim[-1] - trim[0]) / 2
    if not half_range > 0:
        raise Failed(f"the trim half-range is {half_range:.4g} mV, not positive")
    return {
        "untrimmed_mv":         offset,
        "untrimmed_over_range": offset / half_range,
        "range_mv":             half_range,
        "step_min_mv":          steps.min(),
        "step_max_mv":          steps.max(),
    }


def deck(header, netlist):
    text = TEMPLATE.read_text()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = text.replace(name, str(value))
    return text


def simulate(folder, header, netlist):
    (folder / "calibration.sp").write_text(deck(header, netlist))
    for name in ("codes.txt", "low.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "calibration.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "calibration.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "calibration.log").read_text(errors="replace")
    if done.returncode or (found := FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise Failed(f"ngspice: {reason}; see {folder / 'calibration.log'}")


def balances(folder):
    """Balancing inputs of every code at DAC1 +1, and of the middle code at -1."""
    sweep, values = read_pairs(folder / "codes.txt", 2)
    _, single = read_pairs(folder / "low.txt", 2)
    codes = by_code(sweep, values)
    residue = max(numpy.abs(codes[:, 1]).max(), abs(single[0, 1]))
    if residue > RESIDUE_V:
        raise Failed(f"x1 differential is {residue * 1e3:.3g} mV at a balance, so the servo lost the OTA")
    return codes[:, 0], single[0, 0]


def measure(folder):
    return figures(*balances(folder))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        found = measure(folder)
    except KeyError as error:
        print(f"calibration: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (Failed, OSError, ValueError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
