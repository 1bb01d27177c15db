# ----------------------------------------------------------------------------
# test_quantizer_curve.py  Delay curve readers and the model's table
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from quantizer_curve import BETWEEN, FITTED, LARGE, Failed, deck, edges, points, table, trips  # noqa: E402

MAGNITUDES = sorted(FITTED + BETWEEN)


def log_of(curve, magnitudes=MAGNITUDES, rise=80e-12, fall=60e-12, tail=40e-12):
    """An ngspice log with one curve point at each input of both sides, the midpoint a tail ahead of the charge."""
    lines = ["Circuit: alfdelta quantizer delay curve", "some other output = 1"]
    for sign, width in ((1, rise), (-1, fall)):
        for magnitude in magnitudes:
            delay = curve(sign * magnitude)
            lines.append(f"curve_point {sign * magnitude:.6g} {delay:.6g} {width:.6g} "
                         f"{sign * 4e-5:.6g} {delay - tail:.6g}")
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


def test_table_takes_the_charge_delay_of_the_fitted_inputs():
    found = points(log_of(sloped), MAGNITUDES)
    fitted = table(found, FITTED)
    assert [value for value, _ in fitted] == pytest.approx(sorted([-m for m in FITTED] + list(FITTED)))
    assert dict(fitted)[1e-3] == pytest.approx(sloped(1e-3))
    assert dict(fitted)[-1e-3] - dict(fitted)[1e-3] == pytest.approx(-6e-12, rel=1e-6)
    assert found[0][4] == pytest.approx(found[0][1] - 40e-12)


def test_fitted_run_adds_one_point_between():
    assert sorted(FITTED + BETWEEN[:1]) == [1e-5, 3e-5, 1e-4, 1e-3, 1e-2, 1e-1]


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


def test_point_without_a_dac_swing_fails():
    text = log_of(flat).replace("curve_point 0.01 8.15e-09 8e-11 4e-05", "curve_point 0.01 8.15e-09 8e-11 5.2e-10")
    assert "5.2e-10" in text
    with pytest.raises(Failed, match="did not flip"):
        points(text, MAGNITUDES)


def test_point_with_the_other_side_s_swing_fails():
    text = log_of(flat).replace("curve_point 0.01 8.15e-09 8e-11 4e-05", "curve_point 0.01 8.15e-09 8e-11 -4e-05")
    assert "8e-11 -4e-05" in text
    with pytest.raises(Failed, match="did not flip"):
        points(text, MAGNITUDES)


def test_charge_far_from_the_midpoint_fails():
    with pytest.raises(Failed, match="charge"):
        points(log_of(flat, tail=1e-9), MAGNITUDES)


def test_missing_trips_fail():
    with pytest.raises(Failed):
        trips(log_of(flat).replace("curve_trips", "curve_tips"))


def test_curve_without_the_search_flips_to_both_sides_in_one_run():
    text = deck("/some/header.spice", "/some/cells.spice", LARGE, search=False)
    assert "let both   = 1" in text and "let trips  = vector(2)*0" in text
    assert "compose magnitudes values 0.03 0.05 0.1" in text
    searched = deck("/some/header.spice", "/some/cells.spice", (1e-2, 3e-2, 1e-1), search=True)
    assert "let both   = 0" in searched and "while step < 11" in searched


# ----------------------------------------------------------------------------
# The quantizer testbenches' copy of the x2 loads
# ----------------------------------------------------------------------------

def gmc_loads():
    """w and l of R_z and C2 in the gm-C schematic, in um, each as a set over both sides."""
    text = (ROOT / "xschem" / "gmc.sch").read_text()
    found = {"rppd": set(), "cap_cmim": set()}
    for match in re.finditer(r"\{name=(R5|R6|C1|C2) ([^}]*)\}", text):
        fields = dict(item.split("=", 1) for item in match.group(2).split() if "=" in item)
        found[fields["model"]].add((round(float(fields["w"]) * 1e6, 4), round(float(fields["l"]) * 1e6, 4)))
    return found


@pytest.mark.parametrize("bench", ["quantizer.sp", "quantizer_alone.sp"])
def test_quantizer_bench_loads_x2_as_the_gm_c_stage_does(bench):
    loads = gmc_loads()
    assert len(loads["rppd"]) == 1 and len(loads["cap_cmim"]) == 1
    text = (ROOT / "benches" / bench).read_text()
    copies = {"rppd": set(), "cap_cmim": set()}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] in ("XRzp", "XRzn", "XC2p", "XC2n"):
            fields = dict(item.split("=", 1) for item in parts if "=" in item)
            model = "rppd" if "rppd" in parts else "cap_cmim"
            copies[model].add((round(float(fields["w"].rstrip("u")), 4), round(float(fields["l"].rstrip("u")), 4)))
    assert copies == loads
