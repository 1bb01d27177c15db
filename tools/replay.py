#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# replay.py  Model loop filter driven by transistor decisions
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simulator                     # noqa: E402
from bitstream import BadRecord      # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
PERIOD  = 1 / 64e6
LATENCY = 0.1e-9     # s, the model's clock latency


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Transistor record
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Named vectors of an ngspice wrdata file, with the time of the first."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise Failed(f"{path}: no such file, or empty")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise Failed(f"{path}: {error}") from None
    if table.shape[1] != 2 * len(names) or len(table) < 16:
        raise Failed(f"{path}: expected time and value of {', '.join(names)} on each line")
    if not numpy.all(numpy.isfinite(table)):
        raise Failed(f"{path}: a value is not finite")
    steps = numpy.diff(table[:, 0])
    if numpy.any(steps < 0):
        raise Failed(f"{path}: time does not rise")
    # Two solver points closer than the printed digits share a time; the
    # later one is kept.
    table = table[numpy.append(steps > 0, True)]
    columns = {"time": table[:, 0]}
    columns.update((name, table[:, 2 * index + 1]) for index, name in enumerate(names))
    return columns


def read_record(states, hidden=None):
    """x1, x2, dout and clk of a transistor record, and its summing node and C2 where kept."""
    record = read_columns(states, ("x1", "x2", "dout", "clk"))
    if hidden is not None:
        extra = read_columns(hidden, ("vs", "vc"))
        if len(extra["time"]) != len(record["time"]) or numpy.any(extra["time"] != record["time"]):
            raise Failed(f"{hidden}: not on the time points of {states}")
        record.update(vs=extra["vs"], vc=extra["vc"])
    return record


def rising_edges(time, clock):
    """Times at which the clock rises through half its high level."""
    half = clock.max() / 2
    above = clock > half
    index = numpy.flatnonzero(~above[:-1] & above[1:])
    if len(index) < 4:
        raise Failed("the record holds fewer than four rising clock edges")
    fraction = (half - clock[index]) / (clock[index + 1] - clock[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    if numpy.abs(numpy.diff(edges) - PERIOD).max() > 0.01 * PERIOD:
        raise Failed("the clock's rising edges are not one period apart")
    return edges


def decisions_at(record):
    """Sampling edges and the decision taken at each.

    The slave passes a decision on after the falling edge, so the decision of
    edge k is dout at edge k + 1; the last edge has none and is dropped.
    """
    edges = rising_edges(record["time"], record["clk"])
    level = numpy.interp(edges, record["time"], record["dout"])
    high = record["clk"].max()
    unsettled = numpy.flatnonzero((level > 0.2 * high) & (level < 0.8 * high))
    if unsettled.size:
        raise Failed(f"dout is {level[unsettled[0]]:.3f} V at edge {unsettled[0]}, neither 0 nor 1")
    return edges[:-1], (level[1:] > 0.5 * high).astype(int)


def at(record, name, times):
    return numpy.interp(times, record["time"], record[name])


# ----------------------------------------------------------------------------
# Model replay
# ----------------------------------------------------------------------------

def replay(folder, parameter_file, record, edges, decisions, first, cycles, every=0,
           amplitude=0.0, level=0.0, tone_bin=0, tone_record=1):
    """Model x1 and x2 at the edges after `first`, driven by the record's decisions.

    The model starts from the record's states a latency ahead of edge
    `first`, where it samples, in the DAC state that edge's predecessor chose.
    With `every`, it is set to the record's states again after every that
    many samples, so each sample is its prediction over at most that many
    cycles.
    """
    if first < 1 or first + cycles >= len(decisions):
        raise Failed(f"edges {first} to {first + cycles} are not all in the record")
    folder = Path(folder)
    start = edges[first] - LATENCY
    bits = folder / "replay.bits"
    bits.write_text("\n".join(str(int(bit)) for bit in decisions[first:first + cycles + 1]) + "\n")
    states = folder / "replay.states"
    states.unlink(missing_ok=True)
    arguments = [f"+model={parameter_file}", f"+replay={bits}", f"+states={states}",
                 "+no_noise", "+no_jitter", f"+cycles={cycles}",
                 f"+x1={at(record, 'x1', start):.9g}", f"+x2={at(record, 'x2', start):.9g}",
                 f"+s={2 * decisions[first - 1] - 1}", f"+origin={edges[first] * 1e9:.9f}",
                 f"+amplitude={amplitude:.9g}", f"+dc={level:.9g}", f"+bin={tone_bin}",
                 f"+tone_record={tone_record}"]
    if every:
        if "vs" not in record:
            raise Failed("restarts need the record's summing node and C2")
        index = numpy.arange(first, first + cycles + 1, every)
        rows = numpy.column_stack([at(record, name, edges[index]) for name in ("x1", "x2", "vs", "vc")]
                                  + [2.0 * decisions[index - 1] - 1])
        restarts = folder / "replay.restarts"
        numpy.savetxt(restarts, rows, fmt="%.9e")
        arguments += [f"+restarts={restarts}", f"+every={every}"]
    try:
        simulator.run("replay", arguments, folder / "replay.log")
    except simulator.Failed as error:
        raise Failed(str(error)) from None
    table = numpy.loadtxt(states, ndmin=2)
    if table.shape != (cycles + 1, 3) or not numpy.all(numpy.isfinite(table)):
        raise Failed(f"the replay wrote {table.shape[0]} states, not {cycles + 1}")
    if numpy.abs(table[:, 0] * 1e-9 - edges[first:first + cycles + 1]).max() > 1e-12:
        raise Failed("the replay's sampling instants are not the record's edges")
    return table[1:, 1], table[1:, 2]


def trajectory_error(model, transistors):
    """rms of the model's difference from the transistors over the transistors' rms, in %."""
    model, transistors = numpy.asarray(model), numpy.asarray(transistors)
    if model.shape != transistors.shape or not len(model):
        raise Failed("the model and the record hold different samples")
    spread = numpy.std(transistors)
    if spread <= 0:
        raise Failed("the transistors' state did not move")
    return float(numpy.sqrt(numpy.mean((model - transistors) ** 2)) / spread * 100)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="The model driven by a transistor record's decisions")
    parser.add_argument("record", help="wrdata file of x1, x2, dout and clk")
    parser.add_argument("parameters", help="model parameter file of the record's corner")
    parser.add_argument("--hidden", help="wrdata file of the summing node and C2, on the same time points")
    parser.add_argument("--folder", default=".", help="where the replay's files go")
    parser.add_argument("--first", type=int, default=128, help="edge at which the replay starts")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--every", type=int, default=0, help="restart from the record every N samples")
    parser.add_argument("--amplitude", type=float, default=0.0, help="tone amplitude, V differential")
    parser.add_argument("--dc", type=float, default=0.0, help="DC input, V differential")
    parser.add_argument("--bin", type=int, default=0)
    parser.add_argument("--tone-record", type=int, default=1)
    parser.add_argument("--dump", help="edge, transistor and model x1 and x2, to this file")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        record = read_record(arguments.record, arguments.hidden)
        edges, decisions = decisions_at(record)
        compared = edges[arguments.first + 1:arguments.first + arguments.cycles + 1]
        x1, x2 = at(record, "x1", compared), at(record, "x2", compared)
        model_x1, model_x2 = replay(folder, Path(arguments.parameters).resolve(), record, edges, decisions,
                                    arguments.first, arguments.cycles, arguments.every, arguments.amplitude,
                                    arguments.dc, arguments.bin, arguments.tone_record)
        print(f"x1_error_pct = {trajectory_error(model_x1, x1):.4g}")
        print(f"x2_error_pct = {trajectory_error(model_x2, x2):.4g}")
        print(f"x1_rms_mv = {numpy.std(x1) * 1e3:.4g}")
        print(f"x2_rms_mv = {numpy.std(x2) * 1e3:.4g}")
        print(f"x1_mean_gap_mv = {numpy.mean(model_x1 - x1) * 1e3:.4g}")
        print(f"x2_mean_gap_mv = {numpy.mean(model_x2 - x2) * 1e3:.4g}")
        if arguments.dump:
            numpy.savetxt(arguments.dump, numpy.column_stack([compared, x1, model_x1, x2, model_x2]), fmt="%.6e")
    except (Failed, BadRecord, OSError, ValueError) as error:
        print(f"replay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
