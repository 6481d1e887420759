"""Conversion gain on channel 0 of the drawn four-channel top, extracted flat, as the drawn modulator's is measured."""

import sys

from cahlux import top, trim
from cahlux.records import RecordError


def run_levels(folder, *args):
    """One whole-circuit run, refused unless the sign-off netlist is the flat four-channel top."""
    if trim.drawn_top() != "cahlux4":
        raise RecordError("the sign-off netlist holds no flat cahlux4")
    return trim.run_levels(folder, *args)


def main():
    return top.main(run_levels, "top4")


if __name__ == "__main__":
    sys.exit(main())
