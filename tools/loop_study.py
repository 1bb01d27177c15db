#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_study.py  The model's noise-free SNDR under changed parameters
# ----------------------------------------------------------------------------

"""Studies of the loop on the model, outside CI; they print and judge nothing.

  swap BASE OTHER     BASE's SNDR, then with OTHER's values put in, a group
                      at a time (for example tt with ff_cold's)
  scale PARAMETERS    SNDR against a common RC scale: every capacitance of the
                      loop (C1, C_s, C2, C_x) times the scale, so every time
                      constant moves with it and full scale does not; each
                      --design LABEL:NAME=FACTOR,... is a curve of its own

Each figure is the mean SNDR in dB of runs at a -6 dBFS tone (--level) on
BINS of a RECORD-cycle record, without noise and jitter unless --noise, from
the simulator that 'make model' builds. --set NAME=VALUE and --times
NAME=FACTOR change a scalar first, for designs not yet built.
"""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model                          # noqa: E402

RECORD     = 1 << 15
BINS       = (45, 49, 51, 53)         # 86 to 101 kHz
SETTLE     = 512

GROUPS = (
    ("I1", ("i1",)),
    ("R_in", ("r_in",)),
    ("C1, C_s", ("c1", "c_sum")),
    ("OTA gain and pole", ("ota_gain", "ota_pole_hz")),
    ("gm table", ("gm",)),
    ("R_z", ("r_z",)),
    ("C2", ("c2",)),
    ("C_x", ("c_x2",)),
    ("I2", ("i2",)),
    ("g_out", ("g_out",)),
    ("quantizer delay and trip", ("delay", "q_trip")),
    ("DAC edges", ("dac_rise", "dac_fall")),
    ("DAC1 shift and lags", ("dac1_shift", "dac1_lag_up", "dac1_lag_down")),
    ("OTA transient after an edge", ("spike_tau1", "spike_amp1", "spike_tau2", "spike_amp2",
                                     "spike_tau3", "spike_amp3")),
    ("offset", ("offset",)),
)
RC_SET = ("r_in", "c1", "c_sum", "i1", "gm", "r_z", "c2", "c_x2", "i2", "g_out")
CAPACITORS = ("c1", "c_sum", "c2", "c_x2")


def sndr(folder, values, name, level=-6.0, noise=False):
    """Mean SNDR over the tone bins, dB."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.txt"
    model.write_parameters(path, values)
    ratios = []
    for tone_bin in BINS:
        bits = model.run_model(folder, path, f"{name}_{tone_bin}", amplitude=model.FULL_SCALE * 10 ** (level / 20),
                               tone_bin=tone_bin, record=RECORD, settle=SETTLE, noise=noise, jitter=noise)
        ratios.append(model.tone_sndr(bits, tone_bin))
    return float(numpy.mean(ratios)), float(numpy.std(ratios))


def changed(values, sets, times):
    values = dict(values)
    for name, value in sets:
        values[name] = value
    for name, factor in times:
        values[name] = values[name] * factor
    return values


def pairs(texts):
    found = []
    for text in texts or []:
        name, _, value = text.partition("=")
        if not value:
            raise SystemExit(f"loop_study: '{text}' is not NAME=VALUE")
        found.append((name, float(value)))
    return found


def swap(arguments, folder):
    base = changed(model.read_parameters(arguments.base), pairs(arguments.set), pairs(arguments.times))
    other = model.read_parameters(arguments.other)
    mean, spread = sndr(folder, base, "base")
    print(f"{'base':40s} {mean:6.2f} dB (spread {spread:.2f})")
    rest = tuple(name for _, names in GROUPS for name in names if name not in RC_SET)
    for label, names in GROUPS + (("every RC-set value", RC_SET), ("every other value", rest),
                                  ("every value", RC_SET + rest)):
        values = dict(base)
        for name in names:
            values[name] = other[name]
        mean, spread = sndr(folder, values, "swap")
        print(f"{label:40s} {mean:6.2f} dB (spread {spread:.2f})")


def designs(texts):
    """(label, [(name, factor)]) of each --design LABEL:NAME=FACTOR,..., the built one first."""
    found = [("as built", [])]
    for text in texts or []:
        label, _, spec = text.partition(":")
        found.append((label, pairs(spec.split(",")) if spec else []))
    return found


def scale(arguments, folder):
    base = changed(model.read_parameters(arguments.parameters), pairs(arguments.set), pairs(arguments.times))
    panels = []
    for level in arguments.level:
        curves = []
        for label, factors in designs(arguments.design):
            design = changed(base, [], factors)
            found = []
            for factor in arguments.scales:
                values = dict(design)
                for name in CAPACITORS:
                    values[name] = design[name] * factor
                mean, spread = sndr(folder, values, "scale", level, arguments.noise)
                found.append((factor, mean - level if level < -6 else mean, spread))
                print(f"{level:5g} dBFS  {label:12s} scale {factor:5.3f}  {mean:6.2f} dB (spread {spread:.2f})")
            curves.append((label, found))
        panels.append((level, curves))
    if arguments.plot:
        plot(panels, arguments.plot, arguments.title or Path(arguments.parameters).name, arguments.noise)


def plot(panels, target, title, noise):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure
    figure = Figure(figsize=(4.2 * len(panels), 3.0), dpi=110)
    for axes, (level, curves) in zip(figure.subplots(1, len(panels), squeeze=False)[0], panels):
        for name, found in curves:
            factors, means, spreads = zip(*found)
            axes.errorbar(factors, means, yerr=spreads, marker="o", capsize=3, label=name)
        if level >= -6:
            axes.axhline(62, color="0.5", linestyle="--", linewidth=1)
            axes.set_ylabel("SNDR, dB" if noise else "noise-free SNDR, dB")
        else:
            axes.set_ylabel("SNDR less the level, dB")
        axes.set_xlabel("common RC scale")
        axes.set_title(f"{title}, {level:g} dBFS{'' if noise else ', no noise'}", fontsize=8)
        if len(curves) > 1:
            axes.legend(fontsize=7)
        axes.grid(True, color="0.88")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="build/loop_study", help="where the runs go")
    parser.add_argument("--set", action="append", help="NAME=VALUE for a scalar")
    parser.add_argument("--times", action="append", help="NAME=FACTOR for a scalar")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("swap")
    command.add_argument("base")
    command.add_argument("other")
    command = commands.add_parser("scale")
    command.add_argument("parameters")
    command.add_argument("--scales", type=float, nargs="+", default=[0.78, 0.85, 0.92, 1.0, 1.08, 1.16, 1.25])
    command.add_argument("--design", action="append", help="LABEL:NAME=FACTOR,... a design to compare")
    command.add_argument("--level", type=float, nargs="+", default=[-6.0], help="tone levels, dBFS, a panel each")
    command.add_argument("--noise", action="store_true", help="with noise and jitter")
    command.add_argument("--plot", help="PNG of SNDR against the scale")
    command.add_argument("--title")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    try:
        (swap if arguments.command == "swap" else scale)(arguments, folder)
    except (model.Failed, KeyError, OSError, ValueError) as error:
        print(f"loop_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
