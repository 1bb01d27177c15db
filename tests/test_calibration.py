# ----------------------------------------------------------------------------
# test_calibration.py  Offset and trim figures from balancing inputs
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from calibration import CODES, Failed, by_code, figures, read_pairs  # noqa: E402


def balances(offset_mv, lsb_mv=0.4, full_scale=0.4):
    """Balancing inputs in V of a front end with this offset and an ideal trim."""
    codes = numpy.arange(CODES)
    high = full_scale - (offset_mv + (codes - 32) * lsb_mv) * 1e-3
    low = -full_scale - offset_mv * 1e-3
    return high, low


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_offset_and_range():
    found = figures(*balances(1.5))
    assert found["untrimmed_mv"] == pytest.approx(1.5)
    assert found["range_mv"] == pytest.approx(63 * 0.4 / 2)
    assert found["untrimmed_over_range"] == pytest.approx(1.5 / 12.6)
    assert found["step_min_mv"] == pytest.approx(0.4)
    assert found["step_max_mv"] == pytest.approx(0.4)


def test_sign_follows_the_input():
    # An offset of -2 mV is the input that a zero input looks like, so the
    # balancing inputs move up by 2 mV.
    found = figures(*balances(-2.0))
    assert found["untrimmed_mv"] == pytest.approx(-2.0)
    assert found["untrimmed_over_range"] == pytest.approx(-2.0 / 12.6)


def test_full_scale_error_cancels():
    high, low = balances(0.7, full_scale=0.38)
    assert figures(high, low)["untrimmed_mv"] == pytest.approx(0.7)


def test_uneven_step():
    high, low = balances(0.0)
    high[32:] -= 0.3e-3
    found = figures(high, low - 0.3e-3)
    assert found["step_max_mv"] == pytest.approx(0.7)
    assert found["untrimmed_mv"] == pytest.approx(0.3)


def test_reversed_trim_fails():
    high, low = balances(1.0, lsb_mv=-0.4)
    with pytest.raises(Failed, match="half-range"):
        figures(high, low)


def test_dac_that_did_not_switch_fails():
    high, _ = balances(1.0)
    with pytest.raises(Failed, match="DAC1"):
        figures(high, high[32])


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def write_sweep(path, codes):
    rows = [f"{code:.10e} {0.4:.10e} {code:.10e} {1e-5:.10e}" for code in codes]
    path.write_text("\n".join(rows) + "\n")


def test_whole_sweep_is_read(tmp_path):
    write_sweep(tmp_path / "codes.txt", range(CODES))
    sweep, values = read_pairs(tmp_path / "codes.txt", 2)
    assert by_code(sweep, values).shape == (CODES, 2)


@pytest.mark.parametrize("codes", [range(CODES - 1), [*range(1, CODES), 0], numpy.arange(CODES) + 0.5])
def test_short_or_shuffled_sweep_fails(tmp_path, codes):
    write_sweep(tmp_path / "codes.txt", codes)
    with pytest.raises(Failed, match="codes"):
        by_code(*read_pairs(tmp_path / "codes.txt", 2))


def test_missing_file_fails(tmp_path):
    with pytest.raises(Failed, match="not written"):
        read_pairs(tmp_path / "low.txt", 2)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_failed_simulation_prints_no_figure(tmp_path):
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PATH": ""}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "calibration.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "=" not in done.stdout
