#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# records.py  Long transistor records against the model
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model                         # noqa: E402
import replay                        # noqa: E402
from bitstream import BadRecord      # noqa: E402
from spectrum import periodogram, sndr  # noqa: E402

AMPLITUDE = 0.2      # V differential, the sine deck's -6 dBFS
SETTLE    = 128      # the sine deck's settling cycles


def harmonic_dbc(stream, tone, order):
    """A harmonic's power against the tone's, each over its Hann main lobe, dBc."""
    power = periodogram(stream)
    harmonic = power[order * tone - 1:order * tone + 2].sum()
    return 10 * numpy.log10(harmonic / power[tone - 1:tone + 2].sum())


def main():
    parser = argparse.ArgumentParser(description="SNDR of a long transistor record and of the model on its stimulus")
    parser.add_argument("record", help="folder of tools/long_record.sh for one corner")
    parser.add_argument("parameters", help="model parameter file of the record's corner")
    parser.add_argument("--cycles", type=int, default=8192)
    parser.add_argument("--bin", type=int, default=13)
    parser.add_argument("--folder", default=None, help="where the model runs go (default RECORD/model)")
    arguments = parser.parse_args()
    record_folder = Path(arguments.record)
    folder = Path(arguments.folder) if arguments.folder else record_folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        hidden = record_folder / "hidden.txt"
        record = replay.read_record(record_folder / "states.txt", hidden if hidden.is_file() else None)
        _, decisions = replay.decisions_at(record)
        if len(decisions) < SETTLE + arguments.cycles - 1:
            raise replay.Failed(f"the record holds {len(decisions)} decisions, fewer than its settling and record")
        transistors = 2.0 * decisions[-arguments.cycles:] - 1
        bits = model.run_model(folder, Path(arguments.parameters).resolve(), "record", amplitude=AMPLITUDE,
                               tone_bin=arguments.bin, record=arguments.cycles, settle=SETTLE, noise=False,
                               jitter=False)
        for name, stream in (("transistors", transistors), ("model", bits)):
            ratio, level, tone = sndr(stream, tone=arguments.bin)
            print(f"{name}_sndr_db = {ratio:.2f}")
            print(f"{name}_signal_dbfs = {level:.2f}")
            print(f"{name}_hd2_dbc = {harmonic_dbc(stream, arguments.bin, 2):.1f}")
            print(f"{name}_hd3_dbc = {harmonic_dbc(stream, arguments.bin, 3):.1f}")
        print(f"transistor_decisions = {len(transistors)}")
    except (model.Failed, replay.Failed, BadRecord, OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
