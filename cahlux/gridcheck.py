"""The SNDR window's lowest point on the model bench's grid and on one with twice the full scales and phases."""

import argparse
import sys
import tempfile
from pathlib import Path

from cahlux import model
from cahlux.records import RecordError

KEYS = ["FULL_SCALE", "PEDESTAL", "RATIO", "VREF", "SETTLING_ERROR", "LEAK", "THRESHOLD", "OFFSET"]


def corner_parameters(run):
    """Model parameters that a model bench run printed in its command.log."""
    text = (Path(run) / "command.log").read_text()
    found = model.figures(text, [f"model {key}" for key in KEYS])
    return {key: found[f"model {key}"] for key in KEYS}


def lowest_on(folder, parameters, count, phases):
    rows, tones = model.confirmed_lowest(folder, parameters, *model.window_points(count, phases), confirmed=1)
    return len(rows), tones[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="model bench run folders, one a corner")
    args = parser.parse_args()
    status = 0
    for run in args.runs:
        try:
            parameters = corner_parameters(run)
            with tempfile.TemporaryDirectory() as scratch:
                results = [lowest_on(Path(scratch), parameters, count, phases)
                           for count, phases in ((model.SCREEN_FULL_SCALES, model.SCREEN_PHASES),
                                                 (2 * model.SCREEN_FULL_SCALES - 1, 2 * model.SCREEN_PHASES))]
        except (OSError, RecordError, ValueError) as error:
            print(f"gridcheck: {run}: {error}", file=sys.stderr)
            status = 1
            continue
        (points, low), (doubled, low2) = results
        print(f"{run}: {points} points {low['sndr_db']:.2f} dB at {low['full_scale_ua']:.4f} uA, "
              f"{low['phase']:.4f} rad; {doubled} points {low2['sndr_db']:.2f} dB at {low2['full_scale_ua']:.4f} uA, "
              f"{low2['phase']:.4f} rad; moved {low['sndr_db'] - low2['sndr_db']:.2f} dB")
    return status


if __name__ == "__main__":
    sys.exit(main())
