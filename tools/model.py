#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Model parameters from block runs, then the model's figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks                        # noqa: E402
import calibration                   # noqa: E402
import quantizer_curve               # noqa: E402
from bitstream import BadRecord      # noqa: E402
from spectrum import sndr            # noqa: E402

ROOT        = Path(__file__).resolve().parents[1]
MODEL       = ROOT / "model" / "alfdelta_model.sv"
TONE_BENCH  = ROOT / "benches" / "model_tb.sv"
CAL_BENCH   = [ROOT / "rtl" / "cal.sv", ROOT / "benches" / "calibration_tb.sv"]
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
LEVELS      = (-80, -70, -60, -50, -40, -30, -20)
LINEAR_DBFS = -20
CLEAR_DB    = 6

# The agreement run: a DC input of a quarter of full scale, whose bit
# pattern is neither idle nor near overload, over the records of the
# dc_mean testbench
AGREEMENT_FRACTION = 0.25
AGREEMENT_SETTLE   = 128
AGREEMENT_RECORD   = 256
STATE_CUTS         = 8
DC_MEAN            = ROOT / "benches" / "dc_mean.sp"

SCALARS     = ("r_in", "c1", "c_sum", "ota_gain", "ota_pole_hz", "i1", "g_out", "r_z", "c2", "c_x2", "i2",
               "q_trip", "dac_rise", "dac_fall", "offset", "noise_v", "gain_noise", "jitter_rms")
TABLES      = ("gm", "delay", "trim")


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(folder, header, netlist, search=True, balances=None):
    """Every model parameter from block runs at this corner and sample.

    The loop's blocks come from blocks.extract, the quantizer from its delay
    curve, and the offset and trim shifts from the DC balances of the
    calibration testbench. The quantizer's trip search is left out where only
    inputs far from the trip point matter.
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
        curve_run = pool.submit(quantizer_curve.measure, folder / "curve", header, netlist, search)
        balance_run = pool.submit(offset_balances)
    values = dict(block_run.result())
    curve = curve_run.result()
    balances = balance_run.result()

    values["gm"] = values.pop("gm_table")

    # DAC1's tail noise is held apart from the rest: it scales with the input.
    values["noise_v"] = values["noise_additive_v"]
    values["gain_noise"] = values["dac1_noise_rel"]

    values.update(q_trip=curve["q_trip"], dac_rise=curve["dac_rise"], dac_fall=curve["dac_fall"],
                  delay=curve["delay"])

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

def compile_model(folder, bench=(TONE_BENCH,), name="model"):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise Failed("Icarus Verilog (iverilog, vvp) is not installed")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), *map(str, bench)],
                          capture_output=True, text=True)
    if done.returncode or not image.is_file():
        raise Failed(f"iverilog: {done.stderr.strip() or done.stdout.strip()}")
    return image


def run_model(folder, image, parameter_file, name, amplitude=0.0, level=0.0, tone_bin=0,
              record=LEVEL_RECORD, settle=SETTLE, noise=True, jitter=True, states=False, seed=SEED):
    """Bits (+1 or -1) of one model run, and its x1 and x2 samples when asked."""
    bits_path = folder / f"{name}.bits"
    states_path = folder / f"{name}.states"
    arguments = ["vvp", "-n", str(image), f"+model={parameter_file}", f"+bits={bits_path}",
                 f"+record={record}", f"+settle={settle}", f"+bin={tone_bin}", f"+amplitude={amplitude:.9g}",
                 f"+dc={level:.9g}", f"+seed={seed}"]
    if not noise:
        arguments.append("+no_noise")
    if not jitter:
        arguments.append("+no_jitter")
    if states:
        arguments.append(f"+states={states_path}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr or "ERROR" in done.stdout + done.stderr:
        raise Failed(f"model run {name} failed; see {folder / (name + '.log')}")
    text = bits_path.read_text().split() if bits_path.is_file() else []
    if len(text) != record or any(bit not in ("0", "1") for bit in text):
        raise Failed(f"model run {name} wrote {len(text)} bits, not {record} of 0 or 1")
    bits = numpy.where(numpy.array(text) == "1", 1.0, -1.0)
    if not states:
        return bits
    table = numpy.loadtxt(states_path, ndmin=2)
    if table.shape[1] != 2 or not numpy.all(numpy.isfinite(table)):
        raise Failed(f"model run {name} wrote unreadable states")
    return bits, table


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
    """The dc_mean testbench at the agreement input, saving both integrator outputs."""
    lines = DC_MEAN.read_text().splitlines()
    circuit = []
    for line in lines[1:]:
        if line.startswith(".save"):
            break
        if line.startswith(".param vin_frac"):
            line = f".param vin_frac = {AGREEMENT_FRACTION}"
        elif line.startswith(".param settle"):
            line = f".param settle   = {AGREEMENT_SETTLE}"
        elif line.startswith(".param record"):
            line = f".param record   = {AGREEMENT_RECORD}"
        elif line.startswith(".include ../"):
            line = f".include {ROOT}/" + line[len(".include ../"):]
        circuit.append(line)
    else:
        raise Failed(f"{DC_MEAN.name} has no .save line")
    tran = next((line for line in lines if line.startswith(".tran")), None)
    if tran is None:
        raise Failed(f"{DC_MEAN.name} has no .tran line")
    return "\n".join([
        "alfdelta model agreement, transistor run",
        f".include {header}",
        f".include {netlist}",
        *circuit,
        ".save v(dout) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)",
        tran,
        ".control",
        "set num_threads=1",
        "run",
        "let x1 = v(xdut.x1p) - v(xdut.x1n)",
        "let x2 = v(xdut.x2p) - v(xdut.x2n)",
        "wrdata states.txt x1 x2",
        ".endc",
        ".end",
        "",
    ])


def transistor_states(folder, header, netlist):
    """x1 and x2 of the transistor modulator on a uniform grid over the record."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "agreement.sp").write_text(transistor_deck(header, netlist))
    (folder / "states.txt").unlink(missing_ok=True)
    with open(folder / "agreement.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "agreement.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "agreement.log").read_text(errors="replace")
    if done.returncode or (found := calibration.FAILURES.search(text)):
        reason = f"exit code {done.returncode}" if done.returncode else found.group(0).strip()
        raise Failed(f"ngspice: {reason}; see {folder / 'agreement.log'}")
    table = numpy.loadtxt(folder / "states.txt", ndmin=2)
    if table.shape[1] != 4 or not numpy.all(numpy.isfinite(table)):
        raise Failed("states.txt: expected four finite columns")
    period = 64e6 ** -1
    start = AGREEMENT_SETTLE * period
    grid = start + numpy.arange(AGREEMENT_RECORD * STATE_CUTS) * period / STATE_CUTS
    if table[-1, 0] < grid[-1]:
        raise Failed(f"the transistor run ends at {table[-1, 0] * 1e6:.4g} us, before its record")
    return numpy.column_stack([numpy.interp(grid, table[:, 0], table[:, 1]),
                               numpy.interp(grid, table[:, 0], table[:, 3])])


def spread(states):
    """rms of x1 and x2 about their means, V."""
    return numpy.std(states[:, 0]), numpy.std(states[:, 1])


def agreement(model_states, transistor_states):
    """Relative gap, in %, of the rms of x2 between model and transistors.

    x2 carries the direct path (I2 R_z) and the gm-C stage, which a wrong loop
    filter moves. x1 is printed only: the transistors' x1 holds a spike at
    every DAC edge, coupled from the summing node through C1, which the
    model's OTA does not make.
    """
    model, transistors = spread(model_states), spread(transistor_states)
    if min(transistors) <= 0:
        raise Failed("the transistor run's integrators did not move")
    return abs(model[1] / transistors[1] - 1) * 100, model, transistors


def agreement_figures(folder, header, netlist):
    values = parameters(folder, header, netlist)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    image = compile_model(folder)
    _, model_states = run_model(folder, image, parameter_file, "agreement", level=AGREEMENT_FRACTION * FULL_SCALE,
                                record=AGREEMENT_RECORD, settle=AGREEMENT_SETTLE, noise=False, jitter=False,
                                states=True)
    measured = transistor_states(folder / "transistors", header, netlist)
    error, model, transistors = agreement(model_states, measured)
    return {
        "x2_rms_error_pct":     error,
        "x1_rms_model_mv":      model[0] * 1e3,
        "x1_rms_transistor_mv": transistors[0] * 1e3,
        "x2_rms_model_mv":      model[1] * 1e3,
        "x2_rms_transistor_mv": transistors[1] * 1e3,
    }


# ----------------------------------------------------------------------------
# Calibration of a mismatch sample
# ----------------------------------------------------------------------------

def calibrate(folder, image, parameter_file, seed):
    """Final code and time from reset to done, in ns, of the calibration logic on the model."""
    done = subprocess.run(["vvp", "-n", str(image), f"+model={parameter_file}", f"+seed={seed}"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "calibrate.log").write_text(text)
    if done.returncode or "FATAL" in text or "ERROR" in text:
        raise Failed(f"calibration run failed; see {folder / 'calibrate.log'}")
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
    image = compile_model(folder, CAL_BENCH, "calibration")
    code, time_ns = calibrate(folder, image, parameter_file, int(os.environ.get("SIGNOFF_SEED", SEED)))
    figures.update(offset_mv=abs(offset + trim[code]) * 1e3, cal_time_ms=time_ns * 1e-6, cal_code=code)
    return figures


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def model_figures(folder, header, netlist):
    values = parameters(folder, header, netlist)
    parameter_file = folder / "model.txt"
    write_parameters(parameter_file, values)
    image = compile_model(folder)

    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tone = pool.submit(run_model, folder, image, parameter_file, "tone", amplitude=amplitude,
                           tone_bin=TONE_BIN, record=TONE_RECORD)
        levels = [pool.submit(run_model, folder, image, parameter_file, f"level{-level}",
                              amplitude=FULL_SCALE * 10 ** (level / 20), tone_bin=LEVEL_BIN, record=LEVEL_RECORD)
                  for level in LEVELS]
    figures = {"sndr_db": tone_sndr(tone.result(), TONE_BIN)}
    ratios = [tone_sndr(run.result(), LEVEL_BIN) for run in levels]
    figures["dr_db"] = dynamic_range(LEVELS, ratios)
    for level, ratio in zip(LEVELS, ratios):
        figures[f"sndr_at_{-level}_dbfs_db"] = ratio
    for name in ("i1", "i2", "r_in", "c1", "ota_gain", "ota_pole_hz", "r_z", "c2", "noise_v",
                 "gain_noise", "dac_rise", "dac_fall", "q_trip", "offset"):
        figures[f"parameter_{name}"] = values[name]
    return figures


def main():
    parser = argparse.ArgumentParser(description="Model parameters from block runs, and the model's figures")
    parser.add_argument("--agreement", action="store_true", help="the model against the transistors at a DC input")
    parser.add_argument("--calibration", action="store_true", help="a mismatch sample, calibrated by the logic")
    arguments = parser.parse_args()
    figures = model_figures
    if arguments.agreement:
        figures = agreement_figures
    elif arguments.calibration:
        figures = calibration_figures
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        found = figures(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (Failed, blocks.Failed, calibration.Failed, quantizer_curve.Failed, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
