# ----------------------------------------------------------------------------
# test_plot_datasheet.py  Readers of the datasheet plots on synthetic runs
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model                                                # noqa: E402
import plot_datasheet as plots                              # noqa: E402
from plot_datasheet import Failed                           # noqa: E402
from quantizer_curve import BETWEEN, FITTED, PERIOD        # noqa: E402
from spectrum import sndr                                   # noqa: E402

SINE_BIN    = 3
SINE_SETTLE = 129
SAMPLES     = 30


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def modulator(amplitude, count, tone_bin, seed=1):
    """Bits (+1 or -1) of a discrete-time second-order loop, dithered against idle tones."""
    rng = numpy.random.default_rng(seed)
    inputs = amplitude * numpy.sin(2 * math.pi * tone_bin * numpy.arange(count) / count)
    inputs += 1e-4 * rng.standard_normal(count)
    first = second = 0.0
    bits = numpy.empty(count)
    for index, value in enumerate(inputs):
        bit = 1.0 if second >= 0 else -1.0
        first += 0.5 * (value - bit)
        second += 0.5 * (first - bit)
        bits[index] = bit
    return bits


def write_bits(path, bits):
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))


def write_model_corner(folder, seed):
    folder.mkdir(parents=True)
    figures = {}
    tone = modulator(10 ** (-6 / 20), model.TONE_RECORD, model.TONE_BIN, seed)
    write_bits(folder / "tone.bits", tone)
    figures["sndr_db"] = sndr(tone, tone=model.TONE_BIN)[0]
    ratios = []
    for level in model.LEVELS:
        bits = modulator(10 ** (level / 20), model.LEVEL_RECORD, model.LEVEL_BIN, seed)
        write_bits(folder / f"level{-level}.bits", bits)
        ratios.append(sndr(bits, tone=model.LEVEL_BIN)[0])
    figures["dr_db"] = model.dynamic_range(model.LEVELS, ratios)
    for level, ratio in zip(model.LEVELS, ratios):
        figures[f"sndr_at_{-level}_dbfs_db"] = ratio
    figures["parameter_i1"] = 9.92e-6
    (folder / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return figures


def write_curve(folder, base):
    """The model_delay bench's curve log, with ngspice chatter around every point, and the model's
    delays 1 ps above, the delay rising 1 ps a decade below 100 mV."""
    (folder / "curve").mkdir(parents=True)
    lines = ["Circuit: alfdelta quantizer delay curve", "Doing analysis at TEMP = 27.000000"]
    modelled = []
    for magnitude in sorted(FITTED + BETWEEN):
        for sign in (1, -1):
            delay = base - 1e-12 * math.log10(magnitude / 0.1) + (2e-12 if sign < 0 else 0)
            lines.append(f"curve_point {sign * magnitude:.6g} {delay:.6e} 1.2e-10 {sign * 1.98e-05:.6g} {delay - 40e-12:.6e}")
            lines.append("Reference value :  0.00000e+00")
            modelled.append(f"{sign * magnitude:.9e} {(delay + 1e-12) * 1e9:.6f}")
    lines.append("curve_trips -0.00205 -0.00207")
    (folder / "curve" / "curve.log").write_text("\n".join(lines) + "\n")
    (folder / "delay_model.txt").write_text("\n".join(modelled) + "\n")


def write_sample(folder, untrimmed, after):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"untrimmed_mv = {untrimmed:.5g}\nuntrimmed_over_range = {untrimmed / 13:.5g}\nrange_mv = 13\n"
        f"step_min_mv = 0.23\nstep_max_mv = 0.51\noffset_mv = {after:.6g}\ncal_time_ms = 0.26\ncal_code = 31\n")


def write_record(path, seed=2):
    """The sine bench's wrdata of v(dout): settling cycles, then the record, 0 V or 1.2 V."""
    bits = modulator(10 ** (-6 / 20), plots.RECORD, SINE_BIN, seed)
    values = numpy.concatenate([numpy.zeros(SINE_SETTLE), numpy.where(bits > 0, 1.2, 0.0)])
    times = numpy.arange(len(values)) / 64e6
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values)))
    return bits


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """A run folder laid out as a sign-off run leaves it, with the figures it holds."""
    folder = tmp_path_factory.mktemp("signoff") / "alfdelta"
    known = {"model": {}, "delay": {}, "untrimmed": [], "after": []}
    for seed, corner in enumerate(plots.SLOW, 1):
        known["model"][corner] = write_model_corner(folder / "spec" / "model" / corner, seed)
    for index, corner in enumerate(("tt", "ss_hot", "ss_cold", "ff_cold")):
        known["delay"][corner] = base = (0.515 + 0.005 * index) * PERIOD
        write_curve(folder / "spec" / "model_delay" / corner, base)
    rng = numpy.random.default_rng(5)
    for sample in range(1, SAMPLES + 1):
        untrimmed, after = 1.4 * rng.standard_normal(), 0.2 * rng.random()
        write_sample(folder / "spec" / "calibration" / f"tt_sample_{sample}", untrimmed, after)
        known["untrimmed"].append(float(f"{untrimmed:.5g}"))
        known["after"].append(float(f"{after:.6g}"))
    return folder, known


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_figures_of_a_known_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("sndr_db = 70.25\n\nsndr_at_80_dbfs_db = -3.5\ndr_db = 76.5\ncal_code = 31\n")
    assert plots.read_figures(log) == {"sndr_db": 70.25, "sndr_at_80_dbfs_db": -3.5, "dr_db": 76.5, "cal_code": 31}


@pytest.mark.parametrize("text", [
    "sndr_db = 70.25\nTraceback (most recent call last):\n",
    "sndr_db = 70,25\n",
    "sndr_db = nan\n",
    "sndr_db 70.25\n",
    "sndr_db = 70.25\nsndr_db = 71.0\n",
    "",
])
def test_garbled_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(Failed):
        plots.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(Failed):
        plots.read_figures(tmp_path / "command.log")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(Failed, match="dr_db"):
        plots.figure_of({"sndr_db": 70.0}, "dr_db", tmp_path / "command.log")


def test_bits_of_a_known_file(tmp_path):
    path = tmp_path / "tone.bits"
    path.write_text("1\n0\n0\n1\n")
    assert list(plots.read_bits(path, 4)) == [1, -1, -1, 1]


@pytest.mark.parametrize("text", ["1\n0\n0\n", "1\n0\n0\n1\n1\n", "1\nx\n0\n1\n", "1\n0\n-1\n1\n", ""])
def test_garbled_bits_fail(tmp_path, text):
    path = tmp_path / "tone.bits"
    path.write_text(text)
    with pytest.raises(Failed):
        plots.read_bits(path, 4)


def test_missing_bits_fail(tmp_path):
    with pytest.raises(Failed):
        plots.read_bits(tmp_path / "tone.bits", 4)


def test_configuration_gives_corners_and_limit():
    corners, rows = plots.read_configuration()
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert corners["tt"]["vdd"] == pytest.approx(1.2)
    assert plots.row(rows, "offset_after_cal", "max") == pytest.approx(0.5)
    assert plots.row(rows, "offset_after_cal", "samples") == SAMPLES
    with pytest.raises(Failed):
        plots.row(rows, "offset_after_cal", "min")


# ----------------------------------------------------------------------------
# Plot data from a run folder
# ----------------------------------------------------------------------------

def test_spectrum_of_the_model(run):
    folder, known = run
    corners, _ = plots.read_configuration()
    traces = plots.spectrum_data(folder, corners)
    assert list(traces) == ["model, ss_hot", "model, ss_cold"]
    for corner in plots.SLOW:
        frequency, level, ratio, count = traces[f"model, {corner}"]
        assert count == model.TONE_RECORD
        assert frequency[0] == pytest.approx(64e6 / model.TONE_RECORD)
        assert frequency[-1] == pytest.approx(32e6)
        assert frequency[numpy.argmax(level)] == pytest.approx(model.TONE_BIN * 64e6 / model.TONE_RECORD)
        assert ratio == pytest.approx(known["model"][corner]["sndr_db"], abs=1e-3)

        # Hann keeps two thirds of the tone's power in its peak bin
        assert level.max() == pytest.approx(-6 + 10 * math.log10(2 / 3), abs=0.2)


def test_spectrum_with_the_transistor_record(run, tmp_path):
    folder, _ = run
    record = folder / "spec" / "sine" / "tt" / "dout.txt"
    record.parent.mkdir(parents=True)
    bits = write_record(record)
    try:
        traces = plots.spectrum_data(folder, plots.read_configuration()[0])
    finally:
        record.unlink()
        record.parent.rmdir()
    frequency, level, ratio, count = traces["transistors, tt"]
    assert count == plots.RECORD
    assert ratio == pytest.approx(sndr(bits)[0])
    assert frequency[numpy.argmax(level)] == pytest.approx(SINE_BIN * 64e6 / plots.RECORD)


def test_garbled_transistor_record_fails(run):
    folder, _ = run
    record = folder / "spec" / "sine" / "tt" / "dout.txt"
    record.parent.mkdir(parents=True)
    write_record(record)
    record.write_text(record.read_text().replace("1.2000000000e+00", "6.0000000000e-01", 1))
    try:
        with pytest.raises(Failed):
            plots.spectrum_data(folder, plots.read_configuration()[0])
    finally:
        record.unlink()
        record.parent.rmdir()


def test_sndr_against_level(run):
    folder, known = run
    found = plots.level_data(folder)
    for corner in plots.SLOW:
        levels, ratios, dynamic_range = found[corner]
        figures = known["model"][corner]
        assert list(levels) == sorted(list(model.LEVELS) + [-6])
        assert ratios[-1] == pytest.approx(figures["sndr_db"], abs=1e-3)
        assert ratios[0] == pytest.approx(figures[f"sndr_at_{-model.LEVELS[0]}_dbfs_db"], abs=1e-3)
        assert dynamic_range == pytest.approx(figures["dr_db"], abs=1e-3)


def test_printed_figure_from_other_bits_fails(run, tmp_path):
    folder, _ = run
    copy = tmp_path / "alfdelta"
    for corner in plots.SLOW:
        source, target = folder / "spec" / "model" / corner, copy / "spec" / "model" / corner
        target.mkdir(parents=True)
        for path in source.iterdir():
            (target / path.name).write_bytes(path.read_bytes())
    log = copy / "spec" / "model" / "ss_cold" / "command.log"
    lines = [line if not line.startswith("sndr_at_40_") else "sndr_at_40_dbfs_db = 12.5" for line in
             log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(Failed, match="level40.bits"):
        plots.level_data(copy)
    (copy / "spec" / "model" / "ss_hot" / "level60.bits").unlink()
    with pytest.raises(Failed, match="level60.bits"):
        plots.level_data(copy)


def test_delay_curve_and_model(run):
    folder, known = run
    found = plots.delay_data(folder, ["tt", "ff_cold"])
    assert list(found) == ["tt", "ff_cold"]
    points, modelled = found["ff_cold"]
    assert len(points) == len(modelled) == 2 * (len(FITTED) + len(BETWEEN))
    assert dict(modelled)[0.1] == pytest.approx(known["delay"]["ff_cold"] + 1e-12)
    assert dict(modelled)[-1e-5] == pytest.approx(known["delay"]["ff_cold"] + 7e-12)
    assert dict((point[0], point[1]) for point in points)[0.1] == pytest.approx(known["delay"]["ff_cold"])


def test_model_delays_short_of_the_curve_fail(run, tmp_path):
    write_curve(tmp_path / "spec" / "model_delay" / "tt", 8e-9)
    model = tmp_path / "spec" / "model_delay" / "tt" / "delay_model.txt"
    model.write_text("\n".join(model.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(Failed, match="delay_model"):
        plots.delay_data(tmp_path, ["tt"])


def test_delay_curve_without_a_point_fails(run, tmp_path):
    folder, _ = run
    write_curve(tmp_path / "spec" / "model_delay" / "tt", 8e-9)
    log = tmp_path / "spec" / "model_delay" / "tt" / "curve" / "curve.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("curve_point 0.003 ")))
    with pytest.raises(Failed):
        plots.delay_data(tmp_path, ["tt"])
    with pytest.raises(Failed):
        plots.delay_data(folder, ["tt", "fs_hot"])


def test_offsets_of_every_sample(run):
    folder, known = run
    untrimmed, after = plots.offset_data(folder, SAMPLES)
    assert list(untrimmed) == pytest.approx(known["untrimmed"])
    assert list(after) == pytest.approx(known["after"])
    with pytest.raises(Failed, match=f"tt_sample_{SAMPLES + 1}"):
        plots.offset_data(folder, SAMPLES + 1)


def test_sample_without_calibration_fails(tmp_path):
    for sample in range(1, 4):
        write_sample(tmp_path / "spec" / "calibration" / f"tt_sample_{sample}", 1.0, 0.1)
    log = tmp_path / "spec" / "calibration" / "tt_sample_2" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(Failed, match="offset_mv"):
        plots.offset_data(tmp_path, 3)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "plot_datasheet.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_without_a_run_fails(tmp_path):
    done = command(tmp_path / "nothing", "--to", tmp_path)
    assert done.returncode != 0
    assert "no spec folder" in done.stderr


def test_command_with_a_missing_bench_writes_nothing(tmp_path):
    folder = tmp_path / "alfdelta.sim.model_delay"
    write_curve(folder / "spec" / "model_delay" / "tt", 8e-9)
    done = command(folder, "--to", tmp_path)
    assert done.returncode != 0
    assert "tone.bits: no such file" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def test_command_with_an_unknown_corner_fails(run, tmp_path):
    folder, _ = run
    done = command(folder, "quantizer_delay", "--corner", "fs_hot", "--to", tmp_path)
    assert done.returncode != 0
    assert "fs_hot" in done.stderr
