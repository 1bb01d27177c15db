# ----------------------------------------------------------------------------
# test_replay.py  Transistor record readers and the model replay
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import replay  # noqa: E402

PERIOD = replay.PERIOD
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"


def write_columns(path, time, *vectors):
    """An ngspice wrdata file: the time before each vector's value."""
    rows = numpy.column_stack([column for vector in vectors for column in (time, vector)])
    numpy.savetxt(path, rows, fmt="%.12e")


def clock(time, delay=50e-12):
    """1.2 V clock rising through half supply at delay past each period."""
    phase = numpy.mod(time - delay, PERIOD)
    return numpy.where(phase < PERIOD / 2, 1.2, 0.0)


def bit_record(time, bits):
    """dout that takes bit k a quarter period after the falling edge that follows edge k."""
    index = numpy.floor((time - 0.75 * PERIOD) / PERIOD).astype(int)
    return numpy.where(index >= 0, 1.2 * numpy.asarray(bits)[numpy.clip(index, 0, len(bits) - 1)], 0.0)


# ----------------------------------------------------------------------------
# Record readers
# ----------------------------------------------------------------------------

def test_edges_and_decisions_of_a_known_record(tmp_path):
    time = numpy.arange(0, 40 * PERIOD, PERIOD / 200)
    bits = numpy.array([1, 0, 0, 1, 1, 1, 0, 1] * 5)
    path = tmp_path / "states.txt"
    write_columns(path, time, numpy.sin(time * 1e6), numpy.cos(time * 1e6), bit_record(time, bits), clock(time))
    record = replay.read_record(path)
    edges, decisions = replay.decisions_at(record)
    assert edges[3] == pytest.approx(3 * PERIOD + 50e-12, abs=PERIOD / 200)
    assert list(decisions[:8]) == list(bits[:8])


def test_decisions_are_not_shifted_by_a_period(tmp_path):
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 200)
    bits = numpy.array([0] * 10 + [1] * 10)
    path = tmp_path / "states.txt"
    write_columns(path, time, time, time, bit_record(time, bits), clock(time))
    _, decisions = replay.decisions_at(replay.read_record(path))
    assert list(decisions).index(1) == 10


def test_hidden_states_on_other_time_points_fail(tmp_path):
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 100)
    write_columns(tmp_path / "states.txt", time, time, time, time, clock(time))
    write_columns(tmp_path / "hidden.txt", time * 1.001, time, time)
    with pytest.raises(replay.Failed):
        replay.read_record(tmp_path / "states.txt", tmp_path / "hidden.txt")


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 20, "0 x 0 1 0 2 0 3\n" * 20])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "states.txt"
    path.write_text(text)
    with pytest.raises(replay.Failed):
        replay.read_record(path)


def test_points_that_print_at_one_time_keep_the_later(tmp_path):
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 100)
    time[500] = time[499]
    x1 = numpy.arange(len(time), dtype=float)
    write_columns(tmp_path / "states.txt", time, x1, time, time, clock(time))
    record = replay.read_record(tmp_path / "states.txt")
    assert len(record["time"]) == len(time) - 1
    assert 500.0 in record["x1"] and 499.0 not in record["x1"]


def test_time_that_falls_fails(tmp_path):
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 100)
    time[500] = time[498]
    write_columns(tmp_path / "states.txt", time, time, time, time, clock(time))
    with pytest.raises(replay.Failed, match="does not rise"):
        replay.read_record(tmp_path / "states.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(replay.Failed):
        replay.read_record(tmp_path / "none.txt")


def test_clock_off_its_period_fails():
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 100)
    with pytest.raises(replay.Failed):
        replay.rising_edges(time, clock(time * 1.05))


def test_half_level_dout_fails(tmp_path):
    time = numpy.arange(0, 20 * PERIOD, PERIOD / 200)
    path = tmp_path / "states.txt"
    write_columns(path, time, time, time, numpy.full(len(time), 0.6), clock(time))
    with pytest.raises(replay.Failed):
        replay.decisions_at(replay.read_record(path))


# ----------------------------------------------------------------------------
# Trajectory error
# ----------------------------------------------------------------------------

def test_trajectory_error_is_rms_gap_over_rms():
    rng = numpy.random.default_rng(2)
    transistors = 0.05 * rng.standard_normal(4096)
    assert replay.trajectory_error(transistors * 1.1, transistors) == pytest.approx(10.0, rel=1e-2)
    assert replay.trajectory_error(transistors + 0.005, transistors) == pytest.approx(10.0, rel=2e-2)
    assert replay.trajectory_error(transistors * 0.8, transistors) == pytest.approx(20.0, rel=1e-2)


def test_still_transistors_fail():
    with pytest.raises(replay.Failed):
        replay.trajectory_error(numpy.ones(16), numpy.zeros(16))


def test_unequal_records_fail():
    with pytest.raises(replay.Failed):
        replay.trajectory_error(numpy.ones(16), numpy.arange(15.0))


# ----------------------------------------------------------------------------
# Replay on the model
# ----------------------------------------------------------------------------

def ideal_x1(decisions, level):
    """x1 of an ideal first integrator at each edge, with the nominal values.

    The DAC takes decision k at the nominal delay of 8.15 ns after edge k, so
    a period holds the previous decision up to then and this one after.
    """
    r_in, c1, i1, late = 20e3, 4e-12, -10e-6, 8.15e-9 / PERIOD
    states = 2 * numpy.asarray(decisions) - 1
    x1 = [0.0]
    for before, now in zip(states[:-1], states[1:]):
        x1.append(x1[-1] + (level / r_in + 2 * i1 * (late * before + (1 - late) * now)) * PERIOD / c1)
    return numpy.array(x1)


def test_replay_follows_the_decisions_it_is_given(tmp_path):
    cycles = 64
    pattern = numpy.array(([1, 0] * 3 + [1, 1, 0, 0]) * 8)[:cycles + 3]
    edges = 100e-9 + PERIOD * numpy.arange(len(pattern))
    time = numpy.linspace(0, edges[-1] + PERIOD, 20000)
    # expected[k] is x1 at edge k, which decision k - 1 has moved since 8.15 ns after edge k - 1
    expected = numpy.concatenate([[0.0], ideal_x1(pattern, 0.0)])[:len(pattern)]
    record = {"time": time, "x1": numpy.interp(time, edges, expected), "x2": numpy.zeros(len(time))}
    model_x1, _ = replay.replay(tmp_path, NOMINAL, record, edges, pattern, 1, cycles)
    # The one-pole OTA lags the ideal integrator by its slope over the
    # gain-bandwidth, 1.2 ns with the nominal values, against steps of up to
    # 78 mV a period.
    slope = 2 * -10e-6 * (2 * pattern[1:cycles + 1] - 1) / 4e-12
    gap = model_x1 - (expected[2:cycles + 2] - slope / (2 * numpy.pi * 1260 * 103e3))
    assert numpy.abs(gap - gap.mean()).max() < 2e-3
    swapped = replay.replay(tmp_path, NOMINAL, record, edges, 1 - pattern, 1, cycles)[0]
    assert numpy.abs(swapped - expected[2:cycles + 2]).max() > 0.05


def test_replay_outside_the_record_fails(tmp_path):
    edges = PERIOD * numpy.arange(10)
    record = {"time": edges, "x1": numpy.zeros(10), "x2": numpy.zeros(10)}
    with pytest.raises(replay.Failed):
        replay.replay(tmp_path, NOMINAL, record, edges, numpy.zeros(10, dtype=int), 2, 20)


def test_restarts_need_the_hidden_states(tmp_path):
    edges = PERIOD * numpy.arange(40)
    record = {"time": edges, "x1": numpy.zeros(40), "x2": numpy.zeros(40)}
    with pytest.raises(replay.Failed):
        replay.replay(tmp_path, NOMINAL, record, edges, numpy.zeros(40, dtype=int), 2, 20, every=4)
