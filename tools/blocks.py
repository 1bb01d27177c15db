#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocks.py  Model parameters of the integrators, DACs and noise
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from calibration import FAILURES, Failed, read_pairs

ROOT      = Path(__file__).resolve().parents[1]
BENCHES   = ROOT / "benches" / "blocks"
PERIOD    = 1 / 64e6
BAND_HZ     = (1e3, 500e3)
LOW_BAND_HZ = (1e3, 20e3)      # where the calibration decides
BOLTZMANN = 1.380649e-23
GM_POINTS = 41
GM_SPAN_V = 0.2
STEP_AT   = 3e-9       # s, the step run's falling clock edges come 3.05 ns and 10.55 ns
STEP_BACK = 10.5e-9    # into it, each just before a DAC edge
STEP_END  = 18.5e-9
# DAC1's charge is read from 1 ns before a falling clock edge to where the
# delay curve's window ends, 0.95 of a period after the rising edge.
DAC_WINDOW = (-1e-9, 0.45 * PERIOD)

# 0 V sources inserted on one pin of an instance: file, instance, pin index,
# the net the pin must be on, and the source's name
PROBES = {
    "integrator1.spice": [
        ("XR1",   1,  "sump", "rp"),
        ("XR2",   1,  "sumn", "rn"),
        ("XC1",   0,  "sump", "cp"),
        ("XC2",   0,  "sumn", "cn"),
    ],
    "alfdelta.spice": [
        ("Xdac1", 0,  "sump", "d1p"),
        ("Xdac1", 1,  "sumn", "d1n"),
        ("Xbias", 10, "sump", "m1p"),
        ("Xdac2", 0,  "x2p",  "d2p"),
        ("Xbias", 13, "x2p",  "m2p"),
        ("Xgmc",  4,  "x2p",  "gp"),
        ("Xgmc",  5,  "x2n",  "gn"),
    ],
}

# Windows outside which a run is taken as broken: a factor of twenty around
# the drawn values, with the sign that the circuit fixes. A design slip of
# a digit stays inside, so it reaches the model's figures.
# The x2 node and R_z make a pole near 60 MHz, where the node is read.
X2_NODE_HZ = 50e6

SANITY = {
    "r_in":         (1e3,     400e3),
    "c1":           (0.2e-12, 80e-12),
    "c_sum":        (1e-15,   10e-12),
    "ota_gain":     (10,      1e6),
    "ota_pole_hz":  (100,     100e6),
    "i1":           (-200e-6, -0.5e-6),
    "i2":           (-56e-6,  -0.14e-6),
    "gm_slope":     (1.25e-6, 500e-6),
    "g_out":        (1e-11,   50e-6),
    "r_z":          (645,     258e3),
    "c2":           (0.05e-12, 20e-12),
    "c_x2":         (1e-15,   10e-12),
    "noise_v":      (1e-9,    20e-6),
    "noise_low_v":  (1e-9,    20e-6),
    "noise_tail_share": (0.0, 1.0),
    "x1_peak_step": (0.1e-3,  1.0),
    "dac1_shift":   (-1e-9,   1e-9),
    # DAC1's charge after the falling clock edge: after the edge, and well
    # inside the 7.8 ns before the next rising one
    "dac1_after_fall_down": (0, 3e-9),
    "dac1_after_fall_up":   (0, 3e-9),
}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def probe(text, instance, pin, net, name):
    """SPICE text with a 0 V source, V<name>, between one pin of an instance and its net."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == instance.lower():
            if len(tokens) <= pin + 1 or tokens[pin + 1] != net:
                raise Failed(f"{instance}: pin {pin} is not on {net}, so the probe {name} would measure the wrong branch")
            tokens[pin + 1] = f"{net}_{name}"
            lines[index] = " ".join(tokens) + f"\nV{name} {net}_{name} {net} 0"
            return "\n".join(lines) + "\n"
    raise Failed(f"no instance {instance} to probe")


def probed():
    """The first integrator and the top cell with the probes in place."""
    text = ""
    for file, probes in PROBES.items():
        cell = (ROOT / "spice" / file).read_text()
        for instance, pin, net, name in probes:
            cell = probe(cell, instance, pin, net, name)
        text += cell
    return text


def deck(name, header, netlist):
    text = (BENCHES / name).read_text()
    for key, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$ROOT", ROOT)):
        text = text.replace(key, str(value))
    return text


def simulate(folder, name, header, netlist, outputs):
    stem = Path(name).stem
    (folder / name).write_text(deck(name, header, netlist))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(folder / f"{stem}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{stem}.log").read_text(errors="replace")
    if done.returncode or (found := FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise Failed(f"ngspice: {reason}; see {folder / f'{stem}.log'}")
    return text


def temperature(log):
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise Failed("the log gives no analysis temperature")
    return float(found[0]) + 273.15


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def complex_columns(path, count):
    """Frequency and complex vectors of an AC wrdata file written as real, imag pairs."""
    frequency, values = read_pairs(path, 2 * count)
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise Failed(f"{path.name}: the frequencies do not rise")
    return frequency, values[:, 0::2] + 1j * values[:, 1::2]


def at(frequency, values, target):
    """Values interpolated at one frequency, linear in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise Failed(f"{target:.4g} Hz lies outside the sweep")
    return numpy.interp(math.log(target), numpy.log(frequency), values)


def ota_fit(frequency, ratio):
    """DC gain and dominant pole of x1/v_s, and the phase error of that fit.

    The gain is the ratio at the lowest frequency, which must lie two decades
    below the pole. The pole is the least-squares fit of (A/|H|)^2 - 1 = (f/fp)^2
    over every point from half the -3 dB frequency to 1/(2 pi T), so the
    single-pole model holds the magnitude where a clock period sees it. The
    phase error is the measured phase less the model's at 1/(2 pi T).
    """
    gain = ratio[0].real
    if not gain > 0 or abs(numpy.angle(ratio[0], deg=True)) > 1:
        raise Failed(f"x1/v_s at {frequency[0]:.3g} Hz is {ratio[0]:.4g}, not a positive real gain")
    magnitude = numpy.abs(ratio)
    below = numpy.nonzero(magnitude < gain / math.sqrt(2))[0]
    if not len(below) or below[0] == 0:
        raise Failed("x1/v_s never falls 3 dB below its DC gain")
    corner = math.exp(numpy.interp(-gain / math.sqrt(2), -magnitude[below[0] - 1:below[0] + 1],
                                   numpy.log(frequency[below[0] - 1:below[0] + 1])))
    upper = 1 / (2 * math.pi * PERIOD)
    if corner < 100 * frequency[0] or corner > upper / 4:
        raise Failed(f"the -3 dB frequency {corner:.4g} Hz leaves no band to fit")
    band = (frequency >= corner / 2) & (frequency <= upper)
    excess = (gain / magnitude[band]) ** 2 - 1
    pole = math.sqrt(numpy.sum(frequency[band] ** 4) / numpy.sum(frequency[band] ** 2 * excess))
    measured = at(frequency, numpy.unwrap(numpy.angle(ratio)), upper)
    error = math.degrees(measured + math.atan(upper / pole))
    return gain, pole, error


def capacitance(frequency, current, voltage, target):
    """Capacitance Im(I/V)/(2 pi f) at one frequency."""
    admittance = current / voltage
    values = admittance.imag / (2 * math.pi * frequency)
    return float(at(frequency, values, target))


def branch(frequency, node, target):
    """R_z and C2 from the node voltage that a 1 A AC current into their joint makes."""
    admittance = 1 / node
    conductance = float(at(frequency, admittance.real, target))
    if not conductance > 0:
        raise Failed(f"the C2 branch has a conductance of {conductance:.4g} S")
    return 1 / conductance, capacitance(frequency, numpy.ones_like(node), node, target)


def node_capacitance(frequency, node, r_z, c2, g_out, target):
    """Capacitance of one x2 node to ground, from its voltage under a 1 A AC current.

    The C2 branch and the leak are taken out of the node admittance, and what
    is left is read as a capacitance at one frequency.
    """
    omega = 2 * math.pi * frequency
    rest = 1 / node - 1 / (r_z + 1 / (1j * omega * c2)) - g_out
    return float(at(frequency, rest.imag / omega, target))


def states(high, low):
    """r_in as a chord across both DAC states, and the DAC amplitudes into sump and x2p."""
    across, through, dac1, dac2 = (high[index] - low[index] for index in range(4))
    if not through:
        raise Failed("no change of current through R_in between the DAC states")
    return {"r_in": across / through, "i1": dac1 / 2, "i2": dac2 / 2}


def gm_table(x1, into_p, into_n):
    """x1 differential against the halved difference of the gm-C currents into x2p and x2n."""
    if len(x1) < GM_POINTS or not numpy.all(numpy.diff(x1) > 0):
        raise Failed(f"the gm sweep holds {len(x1)} points, not {GM_POINTS} rising ones")
    if x1[0] > -GM_SPAN_V * 0.99 or x1[-1] < GM_SPAN_V * 0.99:
        raise Failed(f"the gm sweep spans {x1[0]:.4g} V to {x1[-1]:.4g} V, not ±{GM_SPAN_V} V")
    current = (into_p - into_n) / 2
    if not numpy.all(numpy.diff(current) > 0):
        raise Failed("the gm-C current does not rise with x1")
    return numpy.column_stack([x1, current])


def slope_at_zero(table):
    """Slope of the table at x1 = 0, from its two points on either side."""
    middle = numpy.searchsorted(table[:, 0], 0.0)
    if middle < 2 or middle > len(table) - 2:
        raise Failed("the gm table does not straddle zero")
    near = table[middle - 2:middle + 2]
    return numpy.polyfit(near[:, 0], near[:, 1], 1)[0]


def leak(x2, into_p, into_n):
    """Per-side conductance at x2: minus the slope of the halved current difference against x2/2."""
    return -numpy.polyfit(x2 / 2, (into_p - into_n) / 2, 1)[0]


def read_printed(path):
    """name = value lines of an ngspice print, every line parsed."""
    if not path.is_file():
        raise Failed(f"{path.name}: not written")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        try:
            values[found.group(1)] = float(found.group(2))
        except (AttributeError, ValueError):
            raise Failed(f"{path.name}: unparsed line {line.strip()[:60]!r}") from None
    return values


def noise(values, kind="inoise"):
    """Integrated noise and each device's share of its power.

    ngspice lists every device's total and, under names that extend it with
    '_', each of its generators. Only the totals are kept, and their powers must
    add up to the whole.
    """
    total = values.get(f"{kind}_total")
    if not total or not total > 0:
        raise Failed(f"no {kind}_total")
    prefix = f"{kind}_total_"
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    power = {name: values[prefix + name] ** 2 for name in devices}
    if not math.isclose(sum(power.values()), total ** 2, rel_tol=0.01):
        raise Failed(f"the device contributions add up to {math.sqrt(sum(power.values())):.4g} V, not {total:.4g} V")
    return total, {name: value / total ** 2 for name, value in power.items()}


def device(name):
    """Instance path of a noise generator's device, n.xdut.xbias.xrf1.nr1 -> xbias.xrf1."""
    path = name.split(".")
    if len(path) > 2 and path[0] == "n":
        path = path[1:-1]
    return ".".join(part for part in path if part != "xdut")


def peak(time, signal, at_time, end):
    """Largest excursion from the value just before at_time, with its sign."""
    if time[-1] < end * 0.999:
        raise Failed(f"the transient stopped at {time[-1]:.4g} s, before {end:.4g} s")
    before = signal[time < at_time]
    if len(before) < 2:
        raise Failed("no points before the step")
    after = signal[time > at_time] - before[-1]
    return after[numpy.argmax(numpy.abs(after))]


def first_integrator(values, time, current):
    """x1 of the model's first integrator from rest, driven by a DAC1 current change.

    The one-pole OTA and the summing node as the model holds them, advanced
    exactly over each step of the transient with the current held at the
    step's middle. Used only to find what the transistors do beyond it.
    """
    wp = 2 * math.pi * values["ota_pole_hz"]
    total = values["c1"] + values["c_sum"]
    matrix = numpy.array([[-(1 / values["r_in"] + values["c1"] * values["ota_gain"] * wp) / total,
                           values["c1"] * wp / total],
                          [wp * values["ota_gain"], -wp]])
    roots, vectors = numpy.linalg.eig(matrix)
    inverse = numpy.linalg.inv(vectors)
    state = numpy.zeros(2)
    x1 = numpy.zeros(len(time))
    for n in range(1, len(time)):
        h = time[n] - time[n - 1]
        drive = numpy.array([(current[n] + current[n - 1]) / 2 / total, 0.0])
        growth = numpy.expm1(roots * h) / roots
        modal = numpy.exp(roots * h) * (inverse @ state) + growth * (inverse @ drive)
        state = numpy.real(vectors @ modal)
        x1[n] = state[1]
    return x1


SPIKE_TAUS = numpy.geomspace(0.05e-9, 8e-9, 16)     # s, a factor of 1.4 apart


def spike_fit(time, x1, shape, values):
    """The first integrator's transient after a DAC edge beyond the model's one pole.

    shape is the DAC1 state, -1 to +1, through a falling and a rising edge.
    Each edge adds to x1, per unit of the state's change, three decaying
    exponentials and a lasting step. The exponentials carry the dip of the
    OTA output while its second stage takes the DAC current through C1, and
    the slower settling after it. The step is the charge that the summing
    node's excursion loses through R_in, which the model takes as a delay of
    DAC1. The time constants are searched on a grid and the amplitudes
    fitted for each choice.
    """
    response = x1 - x1[0] - first_integrator(values, time, 2 * values["i1"] * (shape - shape[0]))
    crossings = numpy.flatnonzero(numpy.diff(numpy.sign(shape)) != 0)
    if len(crossings) != 2:
        raise Failed(f"the step run's DAC state crosses zero {len(crossings)} times, not twice")
    edges = [time[k] + (time[k + 1] - time[k]) * shape[k] / (shape[k] - shape[k + 1]) for k in crossings]
    changes = [2 * numpy.sign(shape[k + 1] - shape[k]) for k in crossings]
    used = time > edges[0]
    after = [numpy.clip(time[used] - edge, 0, None) for edge in edges]
    started = [(time[used] > edge).astype(float) for edge in edges]
    target = response[used]

    def column(tau):
        return sum(change * numpy.exp(-lag / tau) * on for change, lag, on in zip(changes, after, started))

    lasting = sum(change * on for change, on in zip(changes, started))
    columns = {tau: column(tau) for tau in SPIKE_TAUS}
    best = None
    for i, first in enumerate(SPIKE_TAUS):
        for j in range(i + 2, len(SPIKE_TAUS)):
            for k in range(j + 2, len(SPIKE_TAUS)):
                taus = (first, SPIKE_TAUS[j], SPIKE_TAUS[k])
                matrix = numpy.column_stack([columns[tau] for tau in taus] + [lasting])
                coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
                error = numpy.sum((matrix @ coefficients - target) ** 2)
                if best is None or error < best[0]:
                    best = (error, taus, coefficients)
    error, taus, coefficients = best
    peak = numpy.abs(target).max()
    residual = math.sqrt(error / len(target))
    if residual > 0.1 * peak:
        raise Failed(f"the DAC edge transient fits three exponentials only to {residual * 1e3:.3g} mV")
    found = {"dac1_shift": coefficients[3] * values["c1"] / (2 * abs(values["i1"])),
             "spike_residual": residual, "spike_peak": peak}
    for index, (tau, amplitude) in enumerate(zip(taus, coefficients[:3]), 1):
        found[f"spike_tau{index}"] = tau
        found[f"spike_amp{index}"] = amplitude
    return found


def charge_time(time, current, start, end):
    """When an ideal step of a current between its values at start and end would deliver its charge."""
    inside = (time > start) & (time < end)
    t = numpy.concatenate([[start], time[inside], [end]])
    i = numpy.concatenate([[numpy.interp(start, time, current)], current[inside], [numpy.interp(end, time, current)]])
    if i[-1] == i[0]:
        raise Failed(f"the current does not change between {start:.4g} s and {end:.4g} s")
    charge = numpy.sum((i[1:] + i[:-1]) / 2 * numpy.diff(t))
    return end - (charge - i[0] * (end - start)) / (i[-1] - i[0])


def dac1_timing(time, current, clock):
    """DAC1's charge-equivalent time after each falling clock edge of the step run.

    The first edge turns DAC1 down (x2 below the trip point), the second up.
    clock is the clock pin over the supply.
    """
    falls = [time[k] + (time[k + 1] - time[k]) * (clock[k] - 0.5) / (clock[k] - clock[k + 1])
             for k in numpy.flatnonzero((clock[:-1] >= 0.5) & (clock[1:] < 0.5))]
    if len(falls) != 2:
        raise Failed(f"the step run's clock falls {len(falls)} times, not twice")
    found = {}
    for name, fall, towards in (("dac1_after_fall_down", falls[0], -1), ("dac1_after_fall_up", falls[1], 1)):
        start, end = fall + DAC_WINDOW[0], fall + DAC_WINDOW[1]
        change = numpy.interp(end, time, current) - numpy.interp(start, time, current)
        if numpy.sign(change) != towards * numpy.sign(current[0]):
            raise Failed(f"DAC1 does not turn {name.rsplit('_', 1)[1]} after the falling clock edge at {fall:.4g} s")
        found[name] = charge_time(time, current, start, end) - fall
    return found


def sane(found):
    for name, (low, high) in SANITY.items():
        if not low <= found[name] <= high:
            raise Failed(f"{name} = {found[name]:.4g}, outside {low:.4g} to {high:.4g}, so its run is broken")


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def extract(folder: Path, header: str, netlist: str) -> dict:
    """Model parameters from the block runs at the corner of header and netlist.

    Scalars are in SI units. gm_table holds x1 differential (V) against the
    per-side gm-C current (A). noise_contributors holds the two largest
    devices of noise_v and their shares of its power.

    noise_v is taken with DAC1 held at +1, where the noise of its tail current
    enters in full. In conversion that noise is multiplied by the DAC's mean,
    so it scales with the input. dac1_noise_rel is the tail current's own
    noise relative to it, and noise_additive_v the input noise with the tail
    gate line grounded at AC, which does not scale with the input.
    """
    folder = Path(folder)
    (folder / "probed.spice").write_text(probed())
    log = simulate(folder, "front_end.sp", header, netlist,
                   ("high.txt", "low.txt", "noise.txt", "tail.txt", "quiet.txt", "quiet_low.txt", "gm.txt", "leak.txt",
                    "ac.txt", "x2node.txt"))
    simulate(folder, "step.sp", header, netlist, ("step.txt",))

    # DAC states
    _, high = read_pairs(folder / "high.txt", 5)
    _, low = read_pairs(folder / "low.txt", 5)
    residue = max(abs(high[0, 4]), abs(low[0, 4]))
    if residue > 1e-3:
        raise Failed(f"x1 differential is {residue * 1e3:.3g} mV at a DAC state, so the servo lost the OTA")
    found = states(high[0], low[0])

    # gm-C stage and leak
    target, gm = read_pairs(folder / "gm.txt", 4)
    if numpy.abs(gm[:, 0] - target).max() > 1e-3 or numpy.abs(gm[:, 3]).max() > 10e-3:
        raise Failed("the servo did not hold x1 at its targets and common mode")
    found["gm_table"] = gm_table(gm[:, 0], gm[:, 1], gm[:, 2])
    found["gm_slope"] = slope_at_zero(found["gm_table"])

    x2, held = read_pairs(folder / "leak.txt", 2)
    found["g_out"] = leak(x2, held[:, 0], held[:, 1])

    # small signal
    frequency, ac = complex_columns(folder / "ac.txt", 6)
    x1, summing, c1_current, c1_voltage, rest, joint = ac.T
    upper = 1 / (2 * math.pi * PERIOD)
    found["ota_gain"], found["ota_pole_hz"], found["ota_phase_error_deg"] = ota_fit(frequency, x1 / summing)
    found["c1"] = capacitance(frequency, c1_current, c1_voltage, 1e6)
    found["c_sum"] = capacitance(frequency, rest, summing, upper)
    found["r_z"], found["c2"] = branch(frequency, joint, 1e6)
    frequency, node = complex_columns(folder / "x2node.txt", 1)
    found["c_x2"] = node_capacitance(frequency, node[:, 0], found["r_z"], found["c2"], found["g_out"], X2_NODE_HZ)

    # noise, power average over the band
    band = BAND_HZ[1] - BAND_HZ[0]
    total, shares = noise(read_printed(folder / "noise.txt"))
    found["noise_v"] = total / math.sqrt(band)
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    found["noise_contributors"] = [(device(name), share) for name, share in ranked[:2]]
    # R_in must show its thermal noise, or .noise missed the poly resistors
    resistors = sum(share for name, share in shares.items() if device(name) in ("xint1.xcore.xr1", "xint1.xcore.xr2"))
    thermal = math.sqrt(8 * BOLTZMANN * temperature(log) * found["r_in"])
    ratio = math.sqrt(resistors) * found["noise_v"] / thermal
    if not 0.8 < ratio < 1.25:
        raise Failed(f"R_in gives {ratio:.3g} times its thermal noise")
    tail = read_printed(folder / "tail.txt").get("onoise_total")
    if not tail or not tail > 0:
        raise Failed("tail.txt: no onoise_total")
    found["dac1_noise_rel"] = tail / math.sqrt(band) / abs(2 * found["i1"])
    additive = read_printed(folder / "quiet.txt").get("inoise_total", 0) / math.sqrt(band)
    if not 0.8 * thermal < additive <= found["noise_v"]:
        raise Failed(f"the input noise with the tail gate grounded is {additive:.4g} V/sqrt(Hz), "
                     f"outside R_in's {thermal:.4g} and noise_v")
    found["noise_additive_v"] = additive
    found["noise_tail_share"] = 1 - (additive / found["noise_v"]) ** 2
    low = read_printed(folder / "quiet_low.txt").get("inoise_total", 0) / math.sqrt(LOW_BAND_HZ[1] - LOW_BAND_HZ[0])
    if not 0.8 * thermal < low:
        raise Failed(f"the input noise below 20 kHz is {low:.4g} V/sqrt(Hz), under R_in's {thermal:.4g}")
    found["noise_low_v"] = low

    # first integrator after the quantizer's DAC edges
    time, step = read_pairs(folder / "step.txt", 4)
    found["x1_peak_step"] = peak(time, step[:, 0], STEP_AT, STEP_END)
    current = step[:, 2]
    high, low = current[time < STEP_AT * 0.95].mean(), current[(time > STEP_BACK - 3e-9) & (time < STEP_BACK)].mean()
    found.update(spike_fit(time, step[:, 1], 2 * (current - low) / (high - low) - 1, found))
    found.update(dac1_timing(time, current, step[:, 3]))

    sane(found)
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = extract(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"blocks: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (Failed, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    table = found.pop("gm_table")
    contributors = found.pop("noise_contributors")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    for name, share in contributors:
        print(f"noise_share_{re.sub(r'[^a-z0-9]+', '_', name.lower())} = {share:.4g}")
    for index, (x1, current) in enumerate(table):
        print(f"gm_x1_{index:02d} = {x1:.5g}")
        print(f"gm_{index:02d} = {current:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
