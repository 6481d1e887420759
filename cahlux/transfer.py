"""DC transfer of the whole circuit at code 0000: five levels in three runs side by side, ones-density by residual charge."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cahlux import trim
from cahlux.records import RecordError
from cahlux.residual import fit_transfer, report

LEVELS = (0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6)
CODE = 0  # untrimmed packet
SETTLE_CYCLES = 2
COUNT_CYCLES = 120

# RUNS
# Two, two and one level side by side, so that one corner's longest run is 244 cycles in place of 610.
PARTS = (LEVELS[:2], LEVELS[2:4], LEVELS[4:])


def measure(folder, run_levels=None):
    """Densities of every level and the best-fit transfer, each part of the levels in its own run."""
    run_levels = run_levels or trim.run_levels

    def run(part):
        name = f"levels{LEVELS.index(part[0]) + 1}"
        record = run_levels(folder, CODE, COUNT_CYCLES, part, name, SETTLE_CYCLES)
        return trim.densities(record, CODE, COUNT_CYCLES, part, settle=SETTLE_CYCLES)

    with ThreadPoolExecutor(len(PARTS)) as pool:
        levels = [level for part in pool.map(run, PARTS) for level in part]
    return levels, fit_transfer([level["current"] for level in levels], [level["density"] for level in levels])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = measure(folder)
    except (RecordError, ValueError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
