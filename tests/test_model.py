# ----------------------------------------------------------------------------
# test_model.py  Model runs, range fit, agreement and parameter file
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import simulator  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"


def nominal_values():
    """The nominal parameter file as the dictionary that write_parameters takes."""
    return model.read_parameters(NOMINAL)


# ----------------------------------------------------------------------------
# Model runs with a known answer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.1, -0.16])
def test_bit_mean_follows_a_dc_input(tmp_path, level):
    bits = model.run_model(tmp_path, NOMINAL, "dc", level=level, record=2048, settle=256,
                           noise=False, jitter=False)
    # full scale is 2 I1 R_in = 0.4 V; the mean of 2048 bits holds it to a few 2/2048
    assert bits.mean() == pytest.approx(level / 0.4, abs=0.01)


def test_tone_is_converted(tmp_path):
    bits = model.run_model(tmp_path, NOMINAL, "tone", amplitude=0.2, tone_bin=model.LEVEL_BIN,
                           record=model.LEVEL_RECORD, noise=False, jitter=False)
    assert model.tone_sndr(bits, model.LEVEL_BIN) > 62


def test_offset_moves_the_mean(tmp_path):
    shifted = tmp_path / "shifted.txt"
    values = nominal_values()
    values["offset"] = 0.02
    model.write_parameters(shifted, values)
    bits = model.run_model(tmp_path, shifted, "offset", record=2048, settle=256, noise=False, jitter=False)
    assert bits.mean() == pytest.approx(0.05, abs=0.01)


def test_dac1_lag_on_one_side_moves_the_mean(tmp_path):
    # DAC1's edges towards +1 late by 200 ps and towards -1 on time leave
    # DAC1 at -1 longer on each pair of edges, so the loop's mean moves;
    # the same lag on both sides moves every edge alike and leaves it.
    means = {}
    for name, up, down in (("none", 0.0, 0.0), ("up", 200e-12, 0.0), ("both", 200e-12, 200e-12)):
        values = nominal_values()
        values.update(dac1_lag_up=up, dac1_lag_down=down)
        model.write_parameters(tmp_path / f"{name}.txt", values)
        bits = model.run_model(tmp_path, tmp_path / f"{name}.txt", name, record=4096, settle=256,
                               noise=False, jitter=False)
        means[name] = bits.mean()
    assert abs(means["up"] - means["none"]) > 0.002
    assert means["both"] == pytest.approx(means["none"], abs=0.001)


def test_icarus_and_the_built_simulator_give_the_same_bits(tmp_path):
    # The model draws its noise and jitter from a generator of its own, so
    # the Verilator build that the benches run and Icarus on the same
    # sources convert alike, bit for bit, with both switched on.
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "alfdelta_model.sv"),
                    str(ROOT / "benches" / "model_tb.sv")], check=True)
    built = model.run_model(tmp_path, NOMINAL, "built", amplitude=0.2, tone_bin=5, record=1024, settle=64, seed=3)
    plusargs = [f"+model={NOMINAL}", f"+bits={tmp_path / 'icarus.bits'}", "+record=1024", "+settle=64", "+bin=5",
                "+amplitude=0.2", "+dc=0", "+seed=3"]
    subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True)
    icarus = numpy.where(numpy.loadtxt(tmp_path / "icarus.bits") == 1, 1.0, -1.0)
    assert len(icarus) == len(built) == 1024
    assert numpy.array_equal(icarus, built)
    # and the draws do reach the bits: another seed moves some of them
    other = model.run_model(tmp_path, NOMINAL, "other", amplitude=0.2, tone_bin=5, record=1024, settle=64, seed=4)
    assert not numpy.array_equal(other, built)


def test_a_testbench_that_was_never_built_fails():
    with pytest.raises(simulator.Failed):
        simulator.path("nothing")


def test_missing_parameter_stops_the_model(tmp_path):
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("r_z")))
    with pytest.raises(model.Failed):
        model.run_model(tmp_path, broken, "broken", record=64, settle=16)


# ----------------------------------------------------------------------------
# Range fit and agreement
# ----------------------------------------------------------------------------

def test_dynamic_range_from_the_linear_levels():
    levels = model.LEVELS
    ratios = [level + 70.0 for level in levels]
    assert model.dynamic_range(levels, ratios) == pytest.approx(70.0)


def test_levels_under_the_noise_are_left_out():
    levels = (-80, -70, -60, -50)
    ratios = (-20.0, 5.0, 12.0, 22.0)
    assert model.dynamic_range(levels, ratios) == pytest.approx(72.0)


def test_range_without_two_clear_levels_fails():
    with pytest.raises(model.Failed):
        model.dynamic_range((-80, -70, -10), (-10.0, 2.0, 60.0))


# ----------------------------------------------------------------------------
# Delay path
# ----------------------------------------------------------------------------

def sloped_delays(values):
    """A delay table that falls 2 ps a decade on the positive side and 3 ps on the negative."""
    rows = []
    for magnitude in (1e-5, 1e-4, 1e-3, 1e-2, 1e-1):
        rows.append((-magnitude, 8.2e-9 - 3e-12 * math.log10(magnitude / 1e-5)))
        rows.append((magnitude, 8.1e-9 - 2e-12 * math.log10(magnitude / 1e-5)))
    values["delay"] = sorted(rows)
    return values


def test_model_delay_follows_its_table_on_each_side(tmp_path):
    parameters = tmp_path / "sloped.txt"
    model.write_parameters(parameters, sloped_delays(nominal_values()))
    inputs = [1e-5, 3e-4, 0.1, -1e-5, -3e-4, -0.1]
    delays = model.model_delays(tmp_path, parameters, inputs)
    expected = [8.1e-9, 8.1e-9 - 2e-12 * math.log10(30), 8.092e-9,
                8.2e-9, 8.2e-9 - 3e-12 * math.log10(30), 8.188e-9]
    assert delays == pytest.approx(expected, abs=0.05e-12)


def test_delay_error_is_the_worst_gap():
    points = [(-1e-3, 8.20e-9, 0, 0), (1e-3, 8.10e-9, 0, 0)]
    assert model.delay_error(points, [8.21e-9, 8.10e-9]) == pytest.approx(10e-12)
    assert model.delay_error(points, [8.20e-9, 8.07e-9]) == pytest.approx(30e-12)
    with pytest.raises(model.Failed):
        model.delay_error(points, [8.2e-9])


def test_model_delay_needs_inputs(tmp_path):
    with pytest.raises(model.Failed):
        model.model_delays(tmp_path, NOMINAL, [])


# ----------------------------------------------------------------------------
# Parameter file and transistor deck
# ----------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    values = nominal_values()
    path = tmp_path / "written.txt"
    model.write_parameters(path, values)
    again = path.read_text().split()
    assert again[again.index("r_z") + 1] == "12900"
    assert again[again.index("trim") + 1] == "64"


@pytest.mark.parametrize("name, value", [("c_x2", None), ("i1", math.nan), ("gm", [(0.0, 0.0)])])
def test_parameter_file_refuses_gaps(tmp_path, name, value):
    values = nominal_values()
    values[name] = value
    with pytest.raises(model.Failed):
        model.write_parameters(tmp_path / "gap.txt", values)


def test_transistor_deck_holds_the_agreement_tone():
    deck = model.transistor_deck("/some/header.spice", "/some/cells.spice")
    assert "Vip    ip    0     SIN(0.6  0.1 250000)" in deck
    assert "Vin    in    0     SIN(0.6 -0.1 250000)" in deck
    assert ".param settle   = 64" in deck and ".param record   = 192" in deck
    assert ".include /some/header.spice" in deck
    assert f".include {ROOT}/spice/alfdelta.spice" in deck
    assert "wrdata states.txt x1 x2 v(dout) v(clk)" in deck
    assert "wrdata hidden.txt vs vc" in deck
