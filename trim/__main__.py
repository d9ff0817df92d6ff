# ----------------------------------------------------------------------------
# __main__.py: trim command for one part
# ----------------------------------------------------------------------------
"""Trim one part and write its record, or fail and write nothing.

    python3 -m trim --replay FOLDER --records FOLDER
    python3 -m trim --tester MODULE:CLASS --part ID --records FOLDER

--replay reads the sweeps that a tester recorded for one part (trim/tester.py
gives the format); --tester drives a live tester, built as CLASS() from
MODULE. The record is written as RECORDS/PART.json. Exit status 0 with a
record, 1 with none.
"""

import argparse
import importlib
import sys

from .procedure import trim_part, write_record
from .trim import TrimError
from .tester import ReplayTester


def tester_of(arguments):
    if arguments.replay:
        tester = ReplayTester(arguments.replay)
        if arguments.part is not None and arguments.part != tester.part:
            raise TrimError(f"the sweeps in {arguments.replay} are of part {tester.part}, not {arguments.part}")
        return tester, tester.part
    if arguments.part is None:
        raise TrimError("a live tester needs --part")
    module, _, name = arguments.tester.partition(":")
    try:
        return getattr(importlib.import_module(module), name)(), arguments.part
    except (ImportError, AttributeError, TypeError) as error:
        raise TrimError(f"no tester {arguments.tester}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="Trim one part's upper corner.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--replay", metavar="FOLDER", help="recorded sweeps of one part, code_NN.txt")
    source.add_argument("--tester", metavar="MODULE:CLASS", help="a live tester")
    parser.add_argument("--part", help="part id (with --replay, checked against the sweeps)")
    parser.add_argument("--records", metavar="FOLDER", required=True, help="where PART.json is written")
    arguments = parser.parse_args(argv)

    label = f"part {arguments.part}" if arguments.part else arguments.replay
    try:
        tester, part = tester_of(arguments)
        label = f"part {part}"
        record = trim_part(tester, part)
        path = write_record(record, arguments.records)
    except TrimError as error:
        print(f"trim: {label}: no record written: {error}", file=sys.stderr)
        return 1
    print(f"trim: part {part}: code {record['code']}, {record['corner_hz'] / 1e3:.2f} kHz "
          f"(code {record['untrimmed_code']}: {record['untrimmed_corner_hz'] / 1e3:.2f} kHz), record {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
