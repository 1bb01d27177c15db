#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal_logic.py  Calibration logic bench in Icarus, every case
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
LOGIC      = ROOT / "rtl" / "cal.sv"
BENCH      = ROOT / "benches" / "cal_logic_tb.sv"
MODEL      = ROOT / "model" / "alfdelta_model.sv"
PARAMETERS = ROOT / "tests" / "cases" / "model_nominal.txt"
RESET_TEST = "unknown"

# Each offset in mV is added to the parameter file's own. With the nominal
# table, the end cases leave 1.3 mV, about three steps, past the end codes.
WORKERS = 4

CASES = (
    ("plain",    0.0),
    ("plain",    1.3),
    ("plain",    5.9),
    ("plain",   11.7),
    ("plain",   -2.1),
    ("plain",   -7.5),
    ("plain",  -12.3),
    ("end",     14.1),
    ("end",    -13.7),
    ("twice",    3.7),
    ("slow",    -3.3),
    ("reset",   -9.1),
    ("unknown",  0.7),
)

RESULT = re.compile(r"cal_logic_tb: result case=(?P<kind>\w+) offset_mv=(?P<offset>-?\d+\.\d+) "
                    r"code=(?P<code>-?\d+) reference=(?P<reference>\d+) cycles=(?P<cycles>-?\d+) "
                    r"failed=(?P<failed>[01]) unknown_outputs=(?P<unknown>\d+)")
FAIL   = re.compile(r"cal_logic_tb: fail: \S.*")

# Icarus reports $error, $fatal and its own run-time faults like this, and
# some of them leave the exit code at 0.
TROUBLE = re.compile(r"^\s*(ERROR|FATAL|VVP ERROR)\b|^.*\berror:", re.I | re.M)


class Failed(Exception):
    pass


# ----------------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------------

def parse(text, kind):
    """The result of one run from its log, which must hold exactly one result line."""
    if found := TROUBLE.search(text):
        raise Failed(f"{kind}: the simulator reported '{found.group(0).strip()}'")

    results = []
    fails = 0
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("cal_logic_tb:"):
            continue
        if match := RESULT.fullmatch(line):
            results.append(match)
        elif FAIL.fullmatch(line):
            fails += 1
        else:
            raise Failed(f"{kind}: unreadable bench line '{line}'")

    if len(results) != 1:
        raise Failed(f"{kind}: {len(results)} result lines, not one")
    result = results[0]
    if result["kind"] != kind:
        raise Failed(f"{kind}: the result names the case {result['kind']}")
    failed = int(result["failed"])
    if failed != (fails > 0):
        raise Failed(f"{kind}: {fails} failed checks against failed={failed}")

    return {
        "failed":    failed,
        "unknown":   int(result["unknown"]),
        "offset_mv": float(result["offset"]),
        "code":      int(result["code"]),
        "reference": int(result["reference"]),
        "cycles":    int(result["cycles"]),
    }


def figures(results):
    """Failed cases, and unknown output samples of the reset test."""
    kinds = [kind for kind, _ in results]
    if kinds.count(RESET_TEST) != 1:
        raise Failed(f"{kinds.count(RESET_TEST)} runs of the reset test, not one")
    return {
        "failures":        sum(result["failed"] for _, result in results),
        "unknown_outputs": next(result["unknown"] for kind, result in results if kind == RESET_TEST),
    }


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_bench(folder, model):
    for source in (LOGIC, model, BENCH):
        if not source.is_file():
            raise Failed(f"{source} is missing")
    binary = folder / "cal_logic.vvp"
    binary.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", str(binary), str(LOGIC), str(model), str(BENCH)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode or not binary.is_file():
        raise Failed(f"iverilog: exit code {done.returncode}; see {folder / 'compile.log'}")
    return binary


def run_case(folder, binary, parameters, number, kind, offset_mv):
    command = ["vvp", "-n", str(binary), f"+case={kind}", f"+model={parameters}",
               f"+offset={offset_mv * 1e-3:.6e}", f"+seed={number}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = folder / f"case_{number:02d}_{kind}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise Failed(f"{kind}: vvp exit code {done.returncode}; see {log}")
    return parse(done.stdout + done.stderr, kind)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()

    try:
        if options.dir is None:
            raise Failed("SIGNOFF_DIR is not set and no --dir was given")
        folder = options.dir.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        parameters = options.parameters.resolve()
        if not parameters.is_file():
            raise Failed(f"{parameters} is missing")

        binary = compile_bench(folder, options.model.resolve())

        # The cases are independent runs, so a few go side by side.
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [pool.submit(run_case, folder, binary, parameters, number, kind, offset_mv)
                    for number, (kind, offset_mv) in enumerate(CASES, 1)]
        results = []
        for number, ((kind, _), run) in enumerate(zip(CASES, runs), 1):
            result = run.result()
            results.append((kind, result))
            print(f"{number:2d} {kind:8s} {result['offset_mv']:9.4f} mV  code {result['code']:2d}  "
                  f"reference {result['reference']:2d}  {result['cycles']:6d} cycles  "
                  f"{'failed' if result['failed'] else 'passed'}", file=sys.stderr)
        found = figures(results)
    except (Failed, OSError) as error:
        print(f"cal_logic: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
