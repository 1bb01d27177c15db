#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Model parameters from block runs, then the model's figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks                        # noqa: E402
import calibration                   # noqa: E402
import quantizer_curve               # noqa: E402
import replay                        # noqa: E402
import simulator                     # noqa: E402
from bitstream import BadRecord      # noqa: E402
from spectrum import sndr            # noqa: E402

ROOT        = Path(__file__).resolve().parents[1]
FULL_SCALE  = 0.4           # V, differential peak
JITTER_RMS  = 5e-12         # s, the clock's, on each edge
SETTLE      = 512
SEED        = 1
WORKERS     = 4             # block runs and model runs side by side

# The SNDR tone is taken over 2^16 cycles, with four times the bins in band
# of 2^14, whose estimate spread by about 0.7 dB either way. The range sweep
# needs only the slope, so its levels take 2^14.
TONE_RECORD  = 1 << 16
TONE_BIN     = 101          # 98.6 kHz
LEVEL_RECORD = 1 << 14
LEVEL_BIN    = 25           # 97.7 kHz

# Tone levels of the range sweep, dBFS. Only levels at or below the linear
# limit whose SNDR is well clear of zero take part in the fit.
LEVELS      = (-70, -60, -50, -40, -30, -20)
LINEAR_DBFS = -20
CLEAR_DB    = 6

# The agreement run: the dc_mean testbench's circuit and clock with a
# -6 dBFS tone of one period over its record, replayed on the model from
# the transistors' states every few cycles
AGREEMENT_SETTLE   = 64
AGREEMENT_RECORD   = 256
AGREEMENT_EVERY    = 8
AGREEMENT_AMPLITUDE = 0.2   # V differential
# At the sign-off's 1e-3 the model's one-cycle error of x1 at tt was 1.5%
# against 0.9% at 2e-4, the solver's own error added to the model's.
AGREEMENT_RELTOL   = 2e-4
DC_MEAN            = ROOT / "benches" / "dc_mean.sp"

SCALARS     = ("r_in", "c1", "c_sum", "ota_gain", "ota_pole_hz", "i1", "g_out", "r_z", "c2", "c_x2", "i2",
               "q_trip", "dac_rise", "dac_fall", "offset", "noise_v", "gain_noise", "jitter_rms",
               "dac1_shift", "dac1_lag_up", "dac1_lag_down", "spike_tau1", "spike_amp1", "spike_tau2", "spike_amp2", "spike_tau3", "spike_amp3")
TABLES      = ("gm", "delay", "trim")


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(folder, header, netlist, search=True, balances=None, between=False):
    """Every model parameter from block runs at this corner and sample.

    The loop's blocks come from blocks.extract, the quantizer from its delay
    curve, and the offset and trim shifts from the DC balances of the
    calibration testbench. The quantizer's trip search is left out where only
    inputs far from the trip point matter. With between, the curve also
    holds the points between the fitted ones, which the delay check needs.
    """
    (folder / "blocks").mkdir(parents=True, exist_ok=True)
    (folder / "offset").mkdir(parents=True, exist_ok=True)

    # The three runs share nothing, so they go side by side.
    def offset_balances():
        if balances is not None:
            return balances
        calibration.simulate(folder / "offset", header, netlist)
        return calibration.balances(folder / "offset")

    with ThreadPoolExecutor(max_workers=3) as pool:
        block_run = pool.submit(blocks.extract, folder / "blocks", header, netlist)
        curve_run = pool.submit(quantizer_curve.measure, folder / "curve", header, netlist, search, between)
        balance_run = pool.submit(offset_balances)
    values = dict(block_run.result())
    curve = curve_run.result()
    balances = balance_run.result()

    values["gm"] = values.pop("gm_table")

    # DAC1's tail noise is held apart from the rest: it scales with the input.
    values["noise_v"] = values["noise_additive_v"]
    values["gain_noise"] = values["dac1_noise_rel"]

    values.update(q_trip=curve["q_trip"], dac_rise=curve["dac_rise"], dac_fall=curve["dac_fall"],
                  delay=curve["delay"], curve_points=curve["points"])

    # DAC1 on the top cell's own bias, behind the integrator, against the
    # quantizer testbench's DAC at the same 100 mV. The curve's delay runs
    # from the rising clock edge, half its period before the falling one.
    half = quantizer_curve.PERIOD / 2
    (low_input, low_delay), (high_input, high_delay) = curve["delay"][0], curve["delay"][-1]
    if not (math.isclose(low_input, -0.1, rel_tol=1e-3) and math.isclose(high_input, 0.1, rel_tol=1e-3)):
        raise Failed(f"the delay table spans {low_input:.4g} V to {high_input:.4g} V, not -0.1 V to 0.1 V")
    values["dac1_lag_down"] = values.pop("dac1_after_fall_down") - (low_delay - half)
    values["dac1_lag_up"] = values.pop("dac1_after_fall_up") - (high_delay - half)

    offset, trim = calibration.offset_and_trim(*balances)
    values.update(offset=float(offset), trim=[(code, float(shift)) for code, shift in enumerate(trim)])

    values["jitter_rms"] = JITTER_RMS
    return values


def write_parameters(path, values):
    """The model's parameter file: 'name value', and each table as 'name count' and its rows."""
    lines = ["# Model parameters, written by tools/model.py from block runs"]
    for name in SCALARS:
        value = values.get(name)
        if value is None or not math.isfinite(value):
            raise Failed(f"no value for {name}")
        lines.append(f"{name:<12} {value:.9g}")
    for name in TABLES:
        rows = values.get(name)
        if rows is None or len(rows) < 2:
            raise Failed(f"no table {name}")
        lines.append(f"{name} {len(rows)}")
        lines += [f"{x:.9g} {y:.9g}" for x, y in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def read_parameters(path):
    """A parameter file as the dictionary that write_parameters takes."""
    values, lines = {}, [line.split() for line in Path(path).read_text().splitlines()
                         if line.strip() and not line.startswith("#")]
    index = 0
    while index < len(lines):
        name, value = lines[index]
        if name in TABLES:
            count = int(value)
            values[name] = [tuple(map(float, row)) for row in lines[index + 1:index + 1 + count]]
            index += count + 1
        else:
            values[name] = float(value)
            index += 1
    return values


def simulate(name, plusargs, log):
    """One run of the model's simulator for testbench name (tools/simulator.py)."""
    try:
        return simulator.run(name, plusargs, log)
    except simulator.Failed as error:
        raise Failed(str(error)) from None


def run_model(folder, parameter_file, name, amplitude=0.0, level=0.0, tone_bin=0,
              record=LEVEL_RECORD, settle=SETTLE, noise=True, jitter=True, seed=SEED):
    """Bits (+1 or -1) of one model run."""
    bits_path = folder / f"{name}.bits"
    bits_path.unlink(missing_ok=True)
    arguments = [f"+model={parameter_file}", f"+bits={bits_path}",
                 f"+record={record}", f"+settle={settle}", f"+bin={tone_bin}", f"+amplitude={amplitude:.9g}",
                 f"+dc={level:.9g}", f"+seed={seed}"]
    if not noise:
        arguments.append("+no_noise")
    if not jitter:
        arguments.append("+no_jitter")
    simulate("tone", arguments, folder / f"{name}.log")
    text = bits_path.read_text().split() if bits_path.is_file() else []
    if len(text) != record or any(bit not in ("0", "1") for bit in text):
        raise Failed(f"model run {name} wrote {len(text)} bits, not {record} of 0 or 1")
    return numpy.where(numpy.array(text) == "1", 1.0, -1.0)


def tone_sndr(bits, tone_bin):
    try:
        ratio, _, found = sndr(bits, tone=tone_bin)
    except BadRecord as error:
        raise Failed(f"spectrum: {error}") from None
    return ratio


def dynamic_range(levels, ratios):
    """Full scale over the level at which SNDR falls to 0 dB, in dB.

    Below the linear limit SNDR follows the level with a slope of one, so
    each clear point gives the range as SNDR less its level in dBFS.
    """
    used = [ratio - level for level, ratio in zip(levels, ratios) if level <= LINEAR_DBFS and ratio >= CLEAR_DB]
    if len(used) < 2:
        raise Failed(f"only {len(used)} tone levels lie in the linear region clear of the noise")
    return float(numpy.mean(used))


# ----------------------------------------------------------------------------
# Agreement with the transistors
# ----------------------------------------------------------------------------

def transistor_deck(header, netlist):
    """The dc_mean testbench with the agreement tone, saving what the replay needs."""
    lines = DC_MEAN.read_text().splitlines()
    frequency = 1 / (AGREEMENT_RECORD / 64e6)
    circuit = []
    found = set()
    for line in lines[1:]:
        if line.startswith(".save"):
            break
        if line.startswith(".param record"):
            line = f".param record   = {AGREEMENT_RECORD - AGREEMENT_SETTLE}"
        elif line.startswith(".param settle"):
            line = f".param settle   = {AGREEMENT_SETTLE}"
        elif line.startswith("Vip "):
            line = f"Vip    ip    0     SIN(0.6  {AGREEMENT_AMPLITUDE / 2} {frequency:.6g})"
        elif line.startswith("Vin "):
            line = f"Vin    in    0     SIN(0.6 -{AGREEMENT_AMPLITUDE / 2} {frequency:.6g})"
        elif line.startswith(".include ../"):
            line = f".include {ROOT}/" + line[len(".include ../"):]
        found.add(line.split()[0] if line.split() else "")
        circuit.append(line)
    else:
        raise Failed(f"{DC_MEAN.name} has no .save line")
    if not {"Vip", "Vin"} <= found:
        raise Failed(f"{DC_MEAN.name} has no input sources Vip and Vin to set")
    tran = next((line for line in lines if line.startswith(".tran")), None)
    if tran is None:
        raise Failed(f"{DC_MEAN.name} has no .tran line")
    return "\n".join([
        "alfdelta model agreement, transistor run",
        f".include {header}",
        f".include {netlist}",
        *circuit,
        ".save v(dout) v(clk) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.sump) v(xdut.sumn)"
        " v(xdut.xgmc.capp) v(xdut.xgmc.capn)",
        f".option reltol={AGREEMENT_RELTOL}",
        tran,
        ".control",
        "set num_threads=1",
        "run",
        "let x1 = v(xdut.x1p) - v(xdut.x1n)",
        "let x2 = v(xdut.x2p) - v(xdut.x2n)",
        "let vs = v(xdut.sump) - v(xdut.sumn)",
        "let vc = v(xdut.xgmc.capp) - v(xdut.xgmc.capn)",
        "wrdata states.txt x1 x2 v(dout) v(clk)",
        "wrdata hidden.txt vs vc",
        ".endc",
        ".end",
        "",
    ])


def transistor_record(folder, header, netlist):
    """The transistor modulator's record for the replay."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "agreement.sp").write_text(transistor_deck(header, netlist))
    for name in ("states.txt", "hidden.txt"):
        (folder / name).unlink(missing_ok=True)
    with open(folder / "agreement.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "agreement.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "agreement.log").read_text(errors="replace")
    if done.returncode or (found := calibration.FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise Failed(f"ngspice: {reason}; see {folder / 'agreement.log'}")
    return replay.read_record(folder / "states.txt", folder / "hidden.txt")


def agreement_figures(folder, header, netlist):
    """The model replayed on the transistors' decisions, x1 and x2 against theirs at each sampling edge.

    The model restarts from the transistors' states every AGREEMENT_EVERY
    cycles, so each compared sample is its own prediction over one to that
    many cycles, and the loop's drift between restarts is the model's.
    """
    values = parameters(folder, header, netlist)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    record = transistor_record(folder / "transistors", header, netlist)
    edges, decisions = replay.decisions_at(record)
    cycles = AGREEMENT_RECORD - AGREEMENT_SETTLE - 2
    if len(decisions) < AGREEMENT_SETTLE + cycles + 1:
        raise Failed(f"the transistor record holds {len(decisions)} decisions, too few for the replay")
    compared = edges[AGREEMENT_SETTLE + 1:AGREEMENT_SETTLE + cycles + 1]
    x1, x2 = replay.at(record, "x1", compared), replay.at(record, "x2", compared)
    model_x1, model_x2 = replay.replay(folder, parameter_file, record, edges, decisions,
                                       AGREEMENT_SETTLE, cycles, AGREEMENT_EVERY, AGREEMENT_AMPLITUDE,
                                       tone_bin=1, tone_record=AGREEMENT_RECORD)
    return {
        "x1_error_pct": replay.trajectory_error(model_x1, x1),
        "x2_error_pct": replay.trajectory_error(model_x2, x2),
        "x1_rms_mv":    numpy.std(x1) * 1e3,
        "x2_rms_mv":    numpy.std(x2) * 1e3,
    }


# ----------------------------------------------------------------------------
# Delay path of the model
# ----------------------------------------------------------------------------

def model_delays(folder, parameter_file, inputs):
    """The model's delay, sampling edge to DAC midpoint, for x2 held at each input past its trip point."""
    listed = folder / "delay_inputs.txt"
    listed.write_text("\n".join(f"{value:.9g}" for value in inputs) + "\n")
    delays = folder / "delay_model.txt"
    delays.unlink(missing_ok=True)
    simulate("delay", [f"+model={parameter_file}", f"+points={listed}", f"+delays={delays}",
                       "+no_noise", "+no_jitter"], folder / "delay.log")
    table = numpy.loadtxt(delays, ndmin=2) if delays.is_file() else numpy.zeros((0, 2))
    if table.shape != (len(inputs), 2) or not numpy.allclose(table[:, 0], inputs, rtol=1e-6, atol=0):
        raise Failed(f"the model delay run gave {len(table)} delays for {len(inputs)} inputs")
    return table[:, 1] * 1e-9


def delay_error(points, delays):
    """Worst gap between the model's delays and the extracted quantizer's, s."""
    measured = numpy.array([point[1] for point in points])
    if len(measured) != len(delays) or not len(measured):
        raise Failed("the model and the quantizer hold different points")
    return float(numpy.abs(numpy.asarray(delays) - measured).max())


def delay_figures(folder, header, netlist):
    """The model's delay path against every point of the extracted curve, fitted and between."""
    values = parameters(folder, header, netlist, between=True)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    points = values["curve_points"]
    delays = model_delays(folder, parameter_file, [point[0] for point in points])
    measured = [point[1] for point in points]
    return {
        "error_ps":     delay_error(points, delays) * 1e12,
        "delay_min_ns": min(measured) * 1e9,
        "delay_max_ns": max(measured) * 1e9,
        "dac_rise_ps":  values["dac_rise"] * 1e12,
        "dac_fall_ps":  values["dac_fall"] * 1e12,
    }


# ----------------------------------------------------------------------------
# Calibration of a mismatch sample
# ----------------------------------------------------------------------------

def calibrate(folder, parameter_file, seed):
    """Final code and time from reset to done, in ns, of the calibration logic on the model."""
    text = simulate("calibration", [f"+model={parameter_file}", f"+seed={seed}"], folder / "calibrate.log")
    if "cal_timeout = 1" in text:
        raise Failed("the calibration logic never asserted done")
    found = dict(line.split(" = ") for line in text.splitlines() if line.startswith("cal_"))
    try:
        code, time_ns = int(found["cal_code"]), float(found["cal_time_ns"])
    except (KeyError, ValueError):
        raise Failed(f"calibration run printed no code and time; see {folder / 'calibrate.log'}") from None
    if not 0 <= code < calibration.CODES:
        raise Failed(f"the calibration ended at code {code}")
    return code, time_ns


def calibration_figures(folder, header, netlist):
    """The sample's untrimmed offset and trim, then the model calibrated by the logic.

    The offset after calibration is the sample's own offset with the final
    code's trim shift, both from its transistor runs.
    """
    calibration.simulate(folder, header, netlist)
    balances = calibration.balances(folder)
    figures = calibration.figures(*balances)
    offset, trim = calibration.offset_and_trim(*balances)

    values = parameters(folder, header, netlist, search=False, balances=balances)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    code, time_ns = calibrate(folder, parameter_file, int(os.environ.get("SIGNOFF_SEED") or SEED))
    figures.update(offset_mv=abs(offset + trim[code]) * 1e3, cal_time_ms=time_ns * 1e-6, cal_code=code)
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def model_figures(folder, header, netlist):
    values = parameters(folder, header, netlist)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tone = pool.submit(run_model, folder, parameter_file, "tone", amplitude=amplitude,
                           tone_bin=TONE_BIN, record=TONE_RECORD)
        levels = [pool.submit(run_model, folder, parameter_file, f"level{-level}",
                              amplitude=FULL_SCALE * 10 ** (level / 20), tone_bin=LEVEL_BIN, record=LEVEL_RECORD)
                  for level in LEVELS]
    figures = {"sndr_db": tone_sndr(tone.result(), TONE_BIN)}
    ratios = [tone_sndr(run.result(), LEVEL_BIN) for run in levels]
    figures["dr_db"] = dynamic_range(LEVELS, ratios)
    for level, ratio in zip(LEVELS, ratios):
        figures[f"sndr_at_{-level}_dbfs_db"] = ratio
    for name in ("i1", "i2", "r_in", "c1", "ota_gain", "ota_pole_hz", "r_z", "c2", "noise_v", "noise_low_v",
                 "noise_tail_share", "gain_noise", "dac_rise", "dac_fall", "q_trip", "offset", "dac1_shift",
                 "dac1_lag_up", "dac1_lag_down", "spike_peak"):
        figures[f"parameter_{name}"] = values[name]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block runs, and the model's figures")
    parser.add_argument("--agreement", action="store_true", help="the model replayed on a transistor record")
    parser.add_argument("--calibration", action="store_true", help="a mismatch sample, calibrated by the logic")
    parser.add_argument("--delay", action="store_true", help="the model's delay path against the extracted curve")
    arguments = parser.parse_args()
    figures = model_figures
    if arguments.agreement:
        figures = agreement_figures
    elif arguments.calibration:
        figures = calibration_figures
    elif arguments.delay:
        figures = delay_figures
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = figures(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (Failed, blocks.Failed, calibration.Failed, quantizer_curve.Failed, replay.Failed, OSError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
