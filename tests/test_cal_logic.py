# ----------------------------------------------------------------------------
# test_cal_logic.py  Reading the calibration logic bench's runs
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from cal_logic import RESET_TEST, Failed, figures, parse  # noqa: E402


def result(kind="plain", offset="-3.1000", code=40, reference=40, cycles=31495, failed=0, unknown=0):
    return (f"cal_logic_tb: result case={kind} offset_mv={offset} code={code} reference={reference} "
            f"cycles={cycles} failed={failed} unknown_outputs={unknown}\n")


FAILED_LOG = ("cal_logic_tb: fail: code 39, residue -0.3000 mV, against code 40, residue 0.1000 mV\n"
              + result(code=39, failed=1))


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

def test_passing_run():
    found = parse("model: parameters read\n" + result(), "plain")
    assert found == {"failed": 0, "unknown": 0, "offset_mv": -3.1, "code": 40, "reference": 40, "cycles": 31495}


def test_failing_run():
    found = parse(FAILED_LOG, "plain")
    assert found["failed"] == 1
    assert found["code"] == 39


def test_unknown_outputs_are_read():
    assert parse(result(kind=RESET_TEST, unknown=12), RESET_TEST)["unknown"] == 12


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines"),
    ("cal_logic_tb: fail: busy is 0\n", "0 result lines"),
    (result() + result(), "2 result lines"),
    (result().replace("code=40", "code=forty"), "unreadable"),
    (result().replace(" unknown_outputs=0", ""), "unreadable"),
    ("cal_logic_tb: fial: busy is 0\n" + result(), "unreadable"),
    (result(kind="slow"), "names the case slow"),
    ("cal_logic_tb: fail: busy is 0\n" + result(), "against failed=0"),
    (result(failed=1), "against failed=1"),
    ("FATAL: cal_logic_tb.sv:120: no +model\n", "reported"),
    ("ERROR: alfdelta_model.sv:40: bad table\n" + result(), "reported"),
    ("VVP ERROR: %cmp/u operand width mismatch\n" + result(), "reported"),
])
def test_garbled_run_fails(text, message):
    with pytest.raises(Failed, match=message):
        parse(text, "plain")


# ----------------------------------------------------------------------------
# Figures of all runs
# ----------------------------------------------------------------------------

def test_failures_count_cases():
    runs = [("plain", parse(FAILED_LOG, "plain")),
            ("slow", parse(result(kind="slow"), "slow")),
            ("twice", parse("cal_logic_tb: fail: busy is 0\n" + result(kind="twice", failed=1), "twice")),
            (RESET_TEST, parse(result(kind=RESET_TEST, unknown=3), RESET_TEST))]
    assert figures(runs) == {"failures": 2, "unknown_outputs": 3}


def test_unknown_outputs_come_from_the_reset_test():
    runs = [("plain", parse(result(unknown=5), "plain")),
            (RESET_TEST, parse(result(kind=RESET_TEST), RESET_TEST))]
    assert figures(runs)["unknown_outputs"] == 0


def test_missing_reset_test_fails():
    with pytest.raises(Failed, match="reset test"):
        figures([("plain", parse(result(), "plain"))])


# ----------------------------------------------------------------------------
# Whole command
# ----------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    parameters = tmp_path / "model.txt"
    parameters.write_text("offset 0\ntrim 64\n" + "".join(f"{code} {(code - 32) * 4e-4}\n" for code in range(64)))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cal_logic.py"), "--dir", str(tmp_path),
                           "--parameters", str(parameters), "--model", str(tmp_path / "nomodel.sv")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "nomodel.sv is missing" in done.stderr
    assert "=" not in done.stdout
