"""Conversion gain on channel 0 of the drawn four-channel top, extracted flat, as the drawn modulator's is measured."""

import os
import sys
from pathlib import Path

from cahlux import top, trim
from cahlux.records import RecordError


def run_levels(folder, *args):
    """One whole-circuit run, refused unless the sign-off netlist is the flat four-channel top."""
    if trim.drawn_top() != "cahlux4":
        raise RecordError("the sign-off netlist holds no flat cahlux4")
    return trim.run_levels(folder, *args)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        low, high, full_scale = top.measure(folder, run_levels)
    except (RecordError, ValueError) as error:
        print(f"top4: {error}", file=sys.stderr)
        return 1
    for level in (low, high):
        print(f"level {level['current'] * 1e6:.2f} uA: ones {level['ones']}, "
              f"residual {level['residual']:+.3f}, density {level['density']:.5f}")
    print(f"full_scale_ua = {full_scale:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
