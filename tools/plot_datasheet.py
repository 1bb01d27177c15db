#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py  Generates the datasheet plots in doc/ from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model                                                # noqa: E402
import quantizer_curve                                      # noqa: E402
from bitstream import BadRecord, last, read_samples, to_bits  # noqa: E402
from spectrum import BAND_HZ, CLOCK_HZ, RECORD, periodogram, sndr  # noqa: E402

ROOT        = Path(__file__).resolve().parents[1]
CONFIG      = ROOT / "signoff" / "alfdelta.toml"
SLOW        = ("ss_hot", "ss_cold")
SINE_CORNER = "tt"
FIGURE      = re.compile(r"^(\w+) = (\S+)$")
PLOTS       = ("spectrum", "sndr_level", "quantizer_delay", "offset_histogram")
AGREE_DB    = 0.01

# Figure size in inches at DPI, so 640 x 400 px
SIZE        = (6.4, 4.0)
TALL        = (6.4, 5.2)
DPI         = 100
FOOTNOTE    = 7
COLOURS     = ("tab:blue", "tab:red", "tab:green", "tab:purple", "tab:orange")


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_figures(path):
    """Figures of a command bench's log, every line 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise Failed(f"{path}:{number}: not 'name = value': {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise Failed(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise Failed(f"{path}:{number}: {name} is {text}")
        if name in figures:
            raise Failed(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise Failed(f"{path}: no figures")
    return figures


def figure_of(figures, name, path):
    if name not in figures:
        raise Failed(f"{path}: no figure {name}")
    return figures[name]


def read_bits(path, count):
    """A model bit file, one 0 or 1 a line, as +1 and -1."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    words = path.read_text(errors="replace").split()
    if len(words) != count:
        raise Failed(f"{path}: {len(words)} bits, not {count}")
    wrong = next((index for index, word in enumerate(words) if word not in ("0", "1")), None)
    if wrong is not None:
        raise Failed(f"{path}: bit {wrong + 1} is {words[wrong]!r}, not 0 or 1")
    return numpy.where(numpy.array(words) == "1", 1.0, -1.0)


def read_record(path, supply):
    """The last bits of a transistor record, an ngspice wrdata of v(dout)."""
    try:
        return to_bits(last(read_samples(path), RECORD), supply)
    except BadRecord as error:
        raise Failed(str(error)) from None


def read_curve(path):
    """Every curve_point of a delay curve log as (input, delay, width, swing, midpoint), all inputs present."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    magnitudes = sorted(quantizer_curve.FITTED + quantizer_curve.BETWEEN)
    try:
        return quantizer_curve.points(path.read_text(errors="replace"), magnitudes)
    except quantizer_curve.Failed as error:
        raise Failed(f"{path}: {error}") from None


def read_configuration(path=CONFIG):
    """Corners and specification rows of a configuration and the files it includes."""
    corners, rows = {}, {}
    pending = [Path(path)]
    while pending:
        current = pending.pop()
        if not current.is_file():
            raise Failed(f"{current}: no such file")
        with open(current, "rb") as handle:
            text = tomllib.load(handle)
        included = text.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        corners.update((entry["name"], entry) for entry in text.get("corner", []))
        rows.update((entry["name"], entry) for entry in text.get("spec", []))
    return corners, rows


def row(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise Failed(f"the specification has no {key} in row {name}")
    return rows[name][key]


# ----------------------------------------------------------------------------
# Data of each plot
# ----------------------------------------------------------------------------

def spectrum_data(run, corners):
    """Spectra of the model's tone at the slow corners, and of the transistor record when the
    run holds it."""
    traces = {}
    for corner in SLOW:
        bits = read_bits(run / "spec" / "model" / corner / "tone.bits", model.TONE_RECORD)
        traces[f"model, {corner}"] = spectrum_trace(bits, model.TONE_BIN)
    record = run / "spec" / "sine" / SINE_CORNER / "dout.txt"
    if record.exists():
        if "vdd" not in corners.get(SINE_CORNER, {}):
            raise Failed(f"the configuration has no supply for corner {SINE_CORNER}")
        bits = read_record(record, float(corners[SINE_CORNER]["vdd"]))
        traces[f"transistors, {SINE_CORNER}"] = spectrum_trace(bits, None)
    return traces


def spectrum_trace(bits, tone):
    """Frequencies in Hz and dBFS per bin without the DC bin, SNDR in dB and the bit count."""
    try:
        ratio, _, _ = sndr(bits, tone=tone)
    except BadRecord as error:
        raise Failed(f"spectrum: {error}") from None
    power = periodogram(bits)[1:]
    frequency = numpy.arange(1, len(power) + 1) * CLOCK_HZ / len(bits)
    with numpy.errstate(divide="ignore"):
        return frequency, 10 * numpy.log10(power / 0.5), ratio, len(bits)


def level_data(run):
    """Per slow corner: input levels in dBFS, SNDR in dB and the dynamic range, each printed
    figure checked against the SNDR of its own bit file."""
    found = {}
    for corner in SLOW:
        folder = run / "spec" / "model" / corner
        log = folder / "command.log"
        figures = read_figures(log)
        points = [(-6, "sndr_db", "tone.bits", model.TONE_RECORD, model.TONE_BIN)]
        points += [(level, f"sndr_at_{-level}_dbfs_db", f"level{-level}.bits", model.LEVEL_RECORD, model.LEVEL_BIN)
                   for level in model.LEVELS]
        levels, ratios = [], []
        for level, name, bits_name, record, tone_bin in sorted(points):
            printed = figure_of(figures, name, log)
            bits = read_bits(folder / bits_name, record)
            ratio = spectrum_trace(bits, tone_bin)[2]
            if abs(ratio - printed) > AGREE_DB:
                raise Failed(f"{folder / bits_name} gives {ratio:.4f} dB, but {log} prints {name} = {printed:g}")
            levels.append(level)
            ratios.append(printed)
        found[corner] = numpy.array(levels), numpy.array(ratios), figure_of(figures, "dr_db", log)
    return found


def read_model_delays(path, points):
    """The model's delay at each input of the curve, from the model_delay bench's run of the model."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: no such file")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Failed(f"{path}: {error}") from None
    inputs = [point[0] for point in points]
    if table.shape != (len(points), 2) or not numpy.allclose(sorted(table[:, 0]), inputs, rtol=1e-6, atol=0):
        raise Failed(f"{path}: not one delay at each of the curve's {len(points)} inputs")
    return sorted((value, delay * 1e-9) for value, delay in table)


def delay_data(run, corners):
    """Per corner: the extracted curve points and the model's delays at the same inputs."""
    found = {}
    for corner in corners:
        folder = run / "spec" / "model_delay" / corner
        points = read_curve(folder / "curve" / "curve.log")
        found[corner] = points, read_model_delays(folder / "delay_model.txt", points)
    return found


def offset_data(run, samples):
    """Signed untrimmed offsets and offsets after calibration, mV, of every mismatch sample."""
    untrimmed, trimmed = [], []
    for sample in range(1, samples + 1):
        log = run / "spec" / "calibration" / f"tt_sample_{sample}" / "command.log"
        figures = read_figures(log)
        untrimmed.append(figure_of(figures, "untrimmed_mv", log))
        trimmed.append(figure_of(figures, "offset_mv", log))
    return numpy.array(untrimmed), numpy.array(trimmed)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def start(size=SIZE, rows=1):
    # Imported here so that the readers and their tests need only NumPy
    import matplotlib
    from matplotlib.figure import Figure

    matplotlib.rcParams.update({"font.size": 9, "axes.grid": True, "grid.color": "0.88", "legend.fontsize": 8})
    canvas = Figure(figsize=size, dpi=DPI)
    return canvas, canvas.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]


def finish(canvas, target, source):
    canvas.text(0.01, 0.01, source, fontsize=FOOTNOTE, color="0.4", ha="left", va="bottom")
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    canvas.savefig(target, dpi=DPI)


def draw_spectrum(traces, target, source):
    model_traces = {label: trace for label, trace in traces.items() if label.startswith("model")}
    other = {label: trace for label, trace in traces.items() if label not in model_traces}
    canvas, axes = start(TALL if other else SIZE, 2 if other else 1)

    # Both panels share a floor 10 dB below all but the deepest few bins in band
    floor = min(numpy.percentile(level[frequency <= BAND_HZ], 5) for frequency, level, *_ in traces.values()) - 10
    floor = 20 * math.floor(max(floor, -200) / 20)
    for axis, group, colours in zip(axes, (model_traces, other), (COLOURS, COLOURS[len(model_traces):])):
        for colour, (label, (frequency, level, ratio, count)) in zip(colours, group.items()):
            axis.semilogx(frequency, level, color=colour, linewidth=0.6, alpha=0.85,
                          label=f"{label}, {count} bits, SNDR {ratio:.1f} dB")
        axis.axvline(BAND_HZ, color="0.3", linestyle="--", linewidth=0.8)
        axis.text(BAND_HZ * 1.08, 0.97, f"{BAND_HZ / 1e3:g} kHz", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
        axis.set_ylabel("Power per bin (dBFS)")
        axis.set_ylim(floor, 10)
        axis.legend(loc="lower right")
    axes[-1].set_xlim(CLOCK_HZ / model.TONE_RECORD, CLOCK_HZ / 2)
    axes[-1].set_xlabel("Frequency (Hz)")
    finish(canvas, target, source)


def draw_levels(found, target, source):
    canvas, axes = start()
    axis = axes[0]
    for colour, (corner, (levels, ratios, dynamic_range)) in zip(COLOURS, found.items()):
        axis.plot(levels, ratios, "o-", color=colour, markersize=4, linewidth=1, label=f"{corner}, DR {dynamic_range:.1f} dB")
        axis.plot([-dynamic_range, 0], [0, dynamic_range], ":", color=colour, linewidth=0.8)
        axis.plot([-dynamic_range], [0], "x", color=colour, markersize=7)
    axis.axhline(0, color="0.3", linewidth=0.8)
    axis.set_xlim(min([-100] + [-10 * math.ceil(entry[2] / 10 + 0.5) for entry in found.values()]), 0)
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.legend(loc="upper left")
    finish(canvas, target, source)


def draw_delay(found, target, source):
    from matplotlib.lines import Line2D
    from matplotlib.ticker import FuncFormatter

    canvas, axes = start()
    axis = axes[0]
    sides = ((1, "o", "-", "positive input"), (-1, "s", "--", "negative input"))
    for colour, (corner, (points, modelled)) in zip(COLOURS, found.items()):
        for sign, marker, style, _ in sides:
            inputs, delays = zip(*sorted((abs(point[0]), point[1]) for point in points if point[0] * sign > 0))
            axis.semilogx(numpy.array(inputs) * 1e3, numpy.array(delays) * 1e9, marker, color=colour,
                          markerfacecolor=colour if sign > 0 else "none", markersize=4, linestyle="none")
            inputs, delays = zip(*sorted((abs(value), delay) for value, delay in modelled if value * sign > 0))
            axis.semilogx(numpy.array(inputs) * 1e3, numpy.array(delays) * 1e9, style, color=colour, linewidth=0.9)
    handles = [Line2D([], [], color=colour, label=corner) for colour, corner in zip(COLOURS, found)]
    handles += [Line2D([], [], color="0.3", marker=marker, markerfacecolor="0.3" if sign > 0 else "none",
                       markersize=4, linestyle=style, linewidth=0.9, label=label)
                for sign, marker, style, label in sides]
    axis.legend(handles=handles, loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=len(handles), frameon=False,
                handlelength=2.2, columnspacing=1.2, title="markers: extracted quantizer, lines: model",
                title_fontsize=8)
    axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("Input overdrive |v| (mV)")
    axis.set_ylabel("Clock edge to DAC charge (ns)")
    finish(canvas, target, source)


def draw_offsets(untrimmed, trimmed, limit, target, source):
    canvas, axes = start()
    axis = axes[0]

    # Bins of a quarter of the limit, so that the limit falls on a bin edge
    width = limit / 4
    low = math.floor(min(untrimmed.min(), trimmed.min(), -limit) / width - 1) * width
    high = math.ceil(max(untrimmed.max(), trimmed.max(), limit) / width + 1) * width
    edges = numpy.arange(low, high + width / 2, width)
    axis.hist(untrimmed, bins=edges, color="tab:blue", alpha=0.6, label="before trim")
    axis.hist(trimmed, bins=edges, color="tab:red", alpha=0.6, label="after calibration, magnitude")
    for value in (-limit, limit):
        axis.axvline(value, color="0.3", linestyle="--", linewidth=0.8)
    axis.text(limit, 0.97, f" ±{limit:g} mV", transform=axis.get_xaxis_transform(), fontsize=8, va="top")
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_xlabel("Input-referred offset (mV)")
    axis.set_ylabel(f"Samples of {len(untrimmed)}")
    axis.legend(loc="upper left")
    finish(canvas, target, source)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def shown(path):
    """A path relative to the working folder where it lies below it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def gather(run, names, corners, rows, delay_corners):
    """Data and the folders read for each plot named, read in full before anything is drawn."""
    found = {}
    slow = ", ".join(SLOW)
    if "spectrum" in names:
        traces = spectrum_data(run, corners)
        folders = f"spec/model/{slow}"
        if len(traces) > len(SLOW):
            folders += f" and spec/sine/{SINE_CORNER}"
        found["spectrum"] = (traces,), folders
    if "sndr_level" in names:
        found["sndr_level"] = (level_data(run),), f"spec/model/{slow}"
    if "quantizer_delay" in names:
        found["quantizer_delay"] = (delay_data(run, delay_corners),), f"spec/model_delay/{', '.join(delay_corners)}"
    if "offset_histogram" in names:
        samples = int(row(rows, "offset_after_cal", "samples"))
        limit = float(row(rows, "offset_after_cal", "max"))
        found["offset_histogram"] = (*offset_data(run, samples), limit), \
            f"spec/calibration/tt_sample_1 to tt_sample_{samples}"
    return found


def main():
    parser = argparse.ArgumentParser(description="The datasheet plots from a sign-off run")
    parser.add_argument("run", type=Path, help="the run folder, for example build/signoff/alfdelta")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)}, all by default")
    parser.add_argument("--to", type=Path, default=ROOT / "doc", help="folder of the plots")
    parser.add_argument("--corner", action="append",
                        help="the delay curve's corners, every corner of the configuration by default")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    arguments.plots = arguments.plots or list(PLOTS)

    try:
        if not (arguments.run / "spec").is_dir():
            raise Failed(f"{arguments.run}: no spec folder, so not the folder of a sign-off run")
        corners, rows = read_configuration()
        delay_corners = arguments.corner or list(corners)
        unknown = [corner for corner in delay_corners if corner not in corners]
        if unknown:
            raise Failed(f"the configuration has no corner {', '.join(unknown)}")
        found = gather(arguments.run, arguments.plots, corners, rows, delay_corners)
    except (Failed, OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    draw = {"spectrum": draw_spectrum, "sndr_level": draw_levels, "quantizer_delay": draw_delay,
            "offset_histogram": draw_offsets}
    arguments.to.mkdir(parents=True, exist_ok=True)
    for name in arguments.plots:
        data, folders = found[name]
        target = arguments.to / f"{name}.png"
        source = f"{shown(arguments.run)}: {folders}"
        draw[name](*data, target, f"run {source}")
        print(f"wrote {shown(target)} ({target.stat().st_size // 1024} kB) from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
