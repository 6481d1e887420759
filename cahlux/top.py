"""Conversion gain of the drawn top, extracted flat: the two end levels at code 0000, one run each, side by side."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cahlux import trim
from cahlux.records import RecordError

LEVELS = (0.5e-6, 4.5e-6)
CODE = 0  # untrimmed packet
SETTLE_CYCLES = 2
# The residual charge counts every packet, so 40 counted cycles give the full scale as
# the trim bench's runs do.
COUNT_CYCLES = 40


def measure(folder, run_levels=None):
    """Both levels' densities and the packet-rate full scale between them."""
    run_levels = run_levels or trim.run_levels

    def run(level):
        name = f"top{LEVELS.index(level) + 1}"
        record = run_levels(folder, CODE, COUNT_CYCLES, (level,), name, SETTLE_CYCLES)
        return trim.densities(record, CODE, COUNT_CYCLES, (level,), settle=SETTLE_CYCLES)[0]

    with ThreadPoolExecutor(len(LEVELS)) as pool:
        low, high = pool.map(run, LEVELS)
    return low, high, trim.fit_levels(low, high, CODE, COUNT_CYCLES)["full_scale_ua"]


def main(run_levels=None, name="top"):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        low, high, full_scale = measure(folder, run_levels)
    except (RecordError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for level in (low, high):
        print(f"level {level['current'] * 1e6:.2f} uA: ones {level['ones']}, "
              f"residual {level['residual']:+.3f}, density {level['density']:.5f}")
    print(f"full_scale_ua = {full_scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
