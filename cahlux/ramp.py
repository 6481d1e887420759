"""Comparator trip offset from the slow ramp of comparator_ramp."""

import sys
from pathlib import Path

from cahlux.model import trip_offset
from cahlux.records import bench_main


def measure(folder, bench):
    return trip_offset(Path(folder) / f"{bench}.dat")


def report(offset):
    print(f"offset_mv = {1e3 * offset:.4f}")


def main(argv):
    return bench_main(argv, "ramp", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
