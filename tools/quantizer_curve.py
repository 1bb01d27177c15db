#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quantizer_curve.py  Quantizer delay and DAC edges against input
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy

ROOT      = Path(__file__).resolve().parents[1]
CIRCUIT   = ROOT / "benches" / "quantizer.sp"
CURVE     = ROOT / "benches" / "delay_curve.sp"
PERIOD    = 15.625e-9

# Fitted points a decade apart, and the points between them that check the
# model's interpolation
FITTED    = (1e-5, 1e-4, 1e-3, 1e-2, 1e-1)
BETWEEN   = (3e-5, 3e-4, 3e-3, 3e-2)
# Without the trip search, only inputs far beyond any trip point are used.
# A mismatch sample's quantizer can trip at 10 mV or more (sample 18 of the
# calibration bench at commit 02e4d38), so 10 mV is not among them.
LARGE     = (3e-2, 5e-2, 1e-1)

FAILURES  = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"interrupted due to error|no such vector", re.I | re.M)
POINT     = re.compile(r"^curve_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
TRIPS     = re.compile(r"^curve_trips\s+(\S+)\s+(\S+)\s*$", re.M)


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def circuit_and_control(text):
    """The quantizer testbench split into its circuit and its control block."""
    lines = text.splitlines()
    try:
        start = lines.index(".control")
        stop = lines.index(".endc")
    except ValueError:
        raise Failed(f"{CIRCUIT.name} has no control block") from None
    return "\n".join(lines[1:start]), "\n".join(lines[start + 1:stop])


def deck(header, netlist, magnitudes, search=True):
    """The quantizer testbench's circuit, its trip search when asked, then the curve.

    Without the search the trip points are taken as zero, which serves inputs
    well beyond the few millivolts of the quantizer's offset.
    """
    circuit, control = circuit_and_control(CIRCUIT.read_text())
    curve = CURVE.read_text()
    curve = curve[curve.index(".control") + len(".control"):curve.index(".endc")]
    curve = curve.replace("$MAGNITUDES", " ".join(f"{value:.6g}" for value in magnitudes))
    if search:
        preamble = control + "\nlet both   = 0"
    else:
        preamble = ("let per    = 15.625e-9\nlet tfirst = 2.05e-9\nlet large  = 100e-3\n"
                    "let trips  = vector(2)*0\nlet both   = 1\n")
    return "\n".join([
        "alfdelta quantizer delay curve",
        f".include {header}",
        f".include {netlist}",
        circuit,
        ".save i(vam1n)",
        ".control",
        "set num_threads=1",
        preamble,
        curve,
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, header, netlist, magnitudes, search=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "curve.sp").write_text(deck(header, netlist, magnitudes, search))
    with open(folder / "curve.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "curve.log").read_text(errors="replace")
    if done.returncode or (found := FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise Failed(f"ngspice: {reason}; see {folder / 'curve.log'}")
    return text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def points(text, magnitudes):
    """(input, delay, width, swing, midpoint) of every flip, checked against the inputs asked for.

    delay is the DAC1 current's charge-equivalent time after the clock edge,
    which the model takes, and midpoint its 50% crossing.
    """
    found = []
    for match in POINT.finditer(text):
        try:
            found.append(tuple(float(value) for value in match.groups()))
        except ValueError:
            raise Failed(f"unreadable curve point {match.group(0)!r}") from None
    wanted = sorted([value for value in magnitudes] + [-value for value in magnitudes])
    inputs = sorted(point[0] for point in found)
    if len(inputs) != len(wanted) or not all(math.isclose(a, b, rel_tol=1e-4) for a, b in zip(inputs, wanted)):
        raise Failed(f"the log holds {len(found)} curve points, not one at each of {len(wanted)} inputs")
    for point in found:
        if not all(math.isfinite(value) for value in point):
            raise Failed(f"curve point {point} is not finite")
    full = max(abs(point[3]) for point in found)
    for point in found:
        # A point whose DAC current did not turn is no flip, whatever its timing
        if not point[3] * math.copysign(1.0, point[0]) > 0.5 * full:
            raise Failed(f"the DAC current moved by {point[3]:.3g} A at {point[0] * 1e3:.3g} mV, "
                         f"against {full:.3g} A at the largest flip, so the quantizer did not flip there")
        if not (0.3 * PERIOD < point[1] < 0.8 * PERIOD and 0.3 * PERIOD < point[4] < 0.8 * PERIOD):
            raise Failed(f"delay {point[1] * 1e9:.3g} ns at {point[0] * 1e3:.3g} mV, so the DAC did not follow")
        if abs(point[1] - point[4]) > point[2] + 0.02 * PERIOD:
            raise Failed(f"the charge of the DAC edge at {point[0] * 1e3:.3g} mV lies "
                         f"{(point[1] - point[4]) * 1e12:.3g} ps from its midpoint")
        if not 0 < point[2] < 0.2 * PERIOD:
            raise Failed(f"DAC edge of {point[2] * 1e12:.3g} ps at {point[0] * 1e3:.3g} mV")
    return sorted(found)


def trips(text):
    match = TRIPS.search(text)
    if not match:
        raise Failed("the log holds no trip points")
    return float(match.group(1)), float(match.group(2))


def edges(found):
    """Linear ramp lengths of the DAC current, (rising decision, falling decision).

    A 10% to 90% time is 0.8 of a linear ramp. Each is the mean over the
    flips to its side.
    """
    rising = [point[2] / 0.8 for point in found if point[0] > 0]
    falling = [point[2] / 0.8 for point in found if point[0] < 0]
    return float(numpy.mean(rising)), float(numpy.mean(falling))


def table(found, magnitudes):
    """(input, delay) at the given magnitudes on both sides, ascending in input."""
    keep = [point for point in found
            if any(math.isclose(abs(point[0]), value, rel_tol=1e-4) for value in magnitudes)]
    return [(point[0], point[1]) for point in sorted(keep)]


def measure(folder, header, netlist, search=True, between=False):
    """Model parameters of the quantizer: trip point, delay table and DAC edges.

    The fitted inputs are run in threes, so the sixth is a point between.
    """
    if not search:
        magnitudes = LARGE
    elif between:
        magnitudes = sorted(FITTED + BETWEEN[:1]) + sorted(BETWEEN[1:])
    else:
        magnitudes = sorted(FITTED + BETWEEN[:1])
    text = simulate(folder, header, netlist, magnitudes, search)
    found = points(text, magnitudes)
    rising, falling = trips(text) if search else (0.0, 0.0)
    rise, fall = edges(found)
    return {
        "q_trip":   (rising + falling) / 2,
        "dac_rise": rise,
        "dac_fall": fall,
        "delay":    table(found, FITTED if search else LARGE),
        "points":   found,
    }
