# ----------------------------------------------------------------------------
# test_quantizer_curve.py  Delay curve readers and the model's table
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from quantizer_curve import (BETWEEN, FITTED, Failed, edges, interpolate, model_error,  # noqa: E402
                             points, table, trips)

MAGNITUDES = sorted(FITTED + BETWEEN)


def log_of(curve, magnitudes=MAGNITUDES, rise=80e-12, fall=60e-12):
    """An ngspice log with one curve point at each input of both sides."""
    lines = ["Circuit: alfdelta quantizer delay curve", "some other output = 1"]
    for sign, width in ((1, rise), (-1, fall)):
        for magnitude in magnitudes:
            lines.append(f"curve_point {sign * magnitude:.6g} {curve(sign * magnitude):.6g} {width:.6g} "
                         f"{sign * 4e-5:.6g}")
    lines.append("curve_trips -0.00218 -0.00194")
    return "\n".join(lines) + "\n"


def flat(value):
    return 8.15e-9


def sloped(value):
    """Delay growing by 10 ps a decade towards small inputs, 6 ps apart between the sides."""
    return 8.1e-9 + (6e-12 if value > 0 else 0) - 10e-12 * math.log10(abs(value) / 0.1)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_points_read_both_sides():
    found = points(log_of(flat), MAGNITUDES)
    assert len(found) == 2 * len(MAGNITUDES)
    assert found[0][0] == pytest.approx(-0.1)
    assert found[-1][0] == pytest.approx(0.1)
    assert trips(log_of(flat)) == (-0.00218, -0.00194)


def test_edges_are_ramps_of_the_ten_to_ninety_time():
    rise, fall = edges(points(log_of(flat, rise=80e-12, fall=40e-12), MAGNITUDES))
    assert rise == pytest.approx(100e-12)
    assert fall == pytest.approx(50e-12)


def test_log_linear_curve_has_no_error_between_points():
    found = points(log_of(sloped), MAGNITUDES)
    assert model_error(found) == pytest.approx(0, abs=1e-13)
    fitted = table(found, FITTED)
    assert interpolate(fitted, 3e-3) == pytest.approx(sloped(3e-3), rel=1e-9)
    assert interpolate(fitted, -3e-3) == pytest.approx(sloped(-3e-3), rel=1e-9)


def test_sides_keep_their_own_tables():
    fitted = table(points(log_of(sloped), MAGNITUDES), FITTED)
    assert interpolate(fitted, 1e-3) - interpolate(fitted, -1e-3) == pytest.approx(6e-12, rel=1e-6)


def test_bump_between_points_is_the_error():
    def bumped(value):
        return flat(value) + (25e-12 if math.isclose(abs(value), 3e-3) else 0)
    assert model_error(points(log_of(bumped), MAGNITUDES)) == pytest.approx(25e-12, rel=1e-6)


def test_table_is_held_beyond_its_ends():
    fitted = table(points(log_of(sloped), MAGNITUDES), FITTED)
    assert interpolate(fitted, 1.0) == pytest.approx(sloped(0.1), rel=1e-9)
    assert interpolate(fitted, 1e-7) == pytest.approx(sloped(1e-5), rel=1e-9)


# ----------------------------------------------------------------------------
# Broken logs
# ----------------------------------------------------------------------------

def test_missing_point_fails():
    text = log_of(flat).replace("curve_point 0.003 ", "curve_pint 0.003 ")
    with pytest.raises(Failed):
        points(text, MAGNITUDES)


def test_garbled_point_fails():
    with pytest.raises(Failed):
        points(log_of(flat).replace("curve_point 0.03 8.15e-09", "curve_point 0.03 8.15e-09x"), MAGNITUDES)


def test_delay_without_a_dac_edge_fails():
    with pytest.raises(Failed):
        points(log_of(lambda value: 1e-9), MAGNITUDES)


def test_missing_trips_fail():
    with pytest.raises(Failed):
        trips(log_of(flat).replace("curve_trips", "curve_tips"))
