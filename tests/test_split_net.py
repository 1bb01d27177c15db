# ----------------------------------------------------------------------------
# test_split_net.py  Loop breaks of the ota testbench
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from split_net import Failed, split  # noqa: E402

AMPLIFIER = """** sch_path: amp.sch
**.subckt amp vdd vss inp inn outp outn
XM1 firstn inp tail vss sg13_lv_nmos w=20u l=1u ng=4 m=1
XM5 firstn cmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1
XM6 firstp cmfb vdd vdd sg13_lv_pmos w=10u
+ l=0.5u ng=2 m=1
XM17 cmfb cmfb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XM14 cmfb sense cmtail vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1
XC11 cmfb vss cparasitic C=3f
**.ends
.end
"""


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in ("X", "M")}


def subcircuit(path, name):
    """Device lines of one subcircuit, each with its whitespace made single."""
    text = path.read_text()
    body = re.search(rf"(?ms)^\.subckt {name} .*?\n(.*?)^\.ends", text)
    assert body, f"no subcircuit {name} in {path}"
    return [" ".join(line.split()) for line in body[1].splitlines() if line.strip() and line[0] != "*"]


# ----------------------------------------------------------------------------
# Net split
# ----------------------------------------------------------------------------

def test_gates_move_and_diode_stays():
    found = devices(split(AMPLIFIER, "amp", "cmfb", "amp_split"))
    assert found["XM5"][1] == "cmfb_gates"
    assert found["XM6"][1] == "cmfb_gates"
    assert found["XM17"][:2] == ["cmfb", "cmfb"]
    assert found["XM14"][0] == "cmfb"
    assert found["XC11"][0] == "cmfb"


def test_split_has_both_sides_as_ports():
    text = split(AMPLIFIER, "amp", "cmfb", "amp_split")
    assert ".subckt amp_split vdd vss inp inn outp outn cmfb cmfb_gates" in text
    assert text.rstrip().endswith(".ends amp_split")


def test_joined_split_is_the_original():
    joined = devices(split(AMPLIFIER, "amp", "cmfb", "amp_split").replace("cmfb_gates", "cmfb"))
    original = devices(AMPLIFIER.replace("\n+", ""))
    assert joined == original


def test_net_without_gates_fails():
    with pytest.raises(Failed, match="no gate"):
        split(AMPLIFIER, "amp", "sense_missing", "amp_split")


def test_port_cannot_be_split():
    with pytest.raises(Failed, match="port"):
        split(AMPLIFIER, "amp", "outp", "amp_split")


def test_missing_cell_fails():
    with pytest.raises(Failed, match="no subcircuit"):
        split(AMPLIFIER, "other", "cmfb", "other_split")


# ----------------------------------------------------------------------------
# Integrator around the split ota
# ----------------------------------------------------------------------------

def test_cm_split_integrator_matches_integrator1():
    """The bench's copy differs from integrator1_split in the amplifier line only."""
    product = subcircuit(ROOT / "spice" / "integrator1.spice", "integrator1_split")
    bench = subcircuit(ROOT / "benches" / "ota.sp", "integrator1_cm_split")
    assert [line for line in product if not line.startswith("Xamp ")] == \
           [line for line in bench if not line.startswith("Xamp ")]
    assert [line for line in bench if line.startswith("Xamp ")] == \
           ["Xamp vdd vss sump sumn x1p x1n vcm ib cmfb cmfb_gates ota_cmfb_split"]
