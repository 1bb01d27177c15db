#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal_flow.py  Slack and router figures of the calibration flow
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

CORNERS   = ("slow", "fast")
STAGE     = Path("ihp-sg13g2") / "cal" / "base"
NUMBER    = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
# OpenSTA gives 1e30 for a clock with no constrained path
LARGEST_NS = 1e3


class Failed(Exception):
    pass


def slack(text, name):
    """The one slack printed under this name in a timing log, in ns."""
    found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.M)
    if len(found) != 1:
        raise Failed(f"{name}: {len(found)} lines, not one")
    value = float(found[0])
    if abs(value) > LARGEST_NS:
        raise Failed(f"{name} is {value:g} ns, so no path was timed")
    return value


def constraints(text):
    """check_setup must print nothing between its two markers."""
    section = re.search(r"^== check_setup\n(.*?)^== end$", text, re.M | re.S)
    if section is None:
        raise Failed("no check_setup section")
    if section.group(1).strip():
        raise Failed(f"check_setup: {section.group(1).strip().splitlines()[0]}")


def violations(report, log):
    """Violations in the detailed router's final report, checked against its log.

    The report is empty for a clean route, so the count that the router
    printed last must agree with it.
    """
    counted = len(re.findall(r"^violation type:", report, re.M))
    printed = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not printed:
        raise Failed("the router printed no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise Failed("the detailed router did not finish")
    if int(printed[-1]) != counted:
        raise Failed(f"the report holds {counted} violations, the router printed {printed[-1]}")
    return counted


def read(path):
    if not path.is_file():
        raise Failed(f"{path}: not written")
    return path.read_text(errors="replace")


def figures(folder):
    setup, hold = [], []
    for corner in CORNERS:
        text = read(folder / f"timing_{corner}.log")
        constraints(text)
        setup.append(slack(text, "setup_slack_ns"))
        hold.append(slack(text, "hold_slack_ns"))
    report = read(folder / "reports" / STAGE / "5_route_drc.rpt")
    log = read(folder / "logs" / STAGE / "5_2_route.log")
    return {
        "setup_slack_ns":   min(setup),
        "hold_slack_ns":    min(hold),
        "route_violations": violations(report, log),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: cal_flow.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(Path(arguments[0]))
    except Failed as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
