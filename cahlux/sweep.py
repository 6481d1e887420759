"""SNDR of the real-number model against full scale, from which the trim target is chosen."""

import argparse
import csv
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cahlux import model
from cahlux.records import RecordError

# TYPICAL PARAMETERS
# Printed by the model bench at tt on the extracted core (signoff sim signoff/cahlux.toml model
# --corner tt). Full scale is the swept variable.
TYPICAL = {
    "PEDESTAL": 6.137e-8,
    "RATIO": 0.2602,
    "VREF": 1.0,
    "SETTLING_ERROR": 0.0,
    "LEAK": 7.23e-5,
    "THRESHOLD": 0.7508,
    "OFFSET": 3.25e-4,
}
PHASES = (0.0, 2 * math.pi / 3, 4 * math.pi / 3)
FULL_SCALES_UA = np.round(np.arange(4.80, 7.00 + 1e-9, 0.005), 4)
FLOOR_DB = 60.0
# The range row (5.1 uA) plus the pedestal, rounded up: a lower full scale loses the range.
LOWEST_UA = 5.20


def worst_phase(rows):
    """Lowest SNDR over the tone phases at each swept full scale, in rising full scale."""
    worst = {}
    for row in rows:
        worst[row["full_scale_ua"]] = min(worst.get(row["full_scale_ua"], row["sndr_db"]), row["sndr_db"])
    return dict(sorted(worst.items()))


def widest_window(rows, floor_db, lowest_ua):
    """The longest run of swept full scales from lowest_ua whose worst phase stays at or above floor_db."""
    worst = {fs: sndr for fs, sndr in worst_phase(rows).items() if fs >= lowest_ua}
    best, run = [], []
    for fs in worst:
        run = run + [fs] if worst[fs] >= floor_db else []
        if len(run) > len(best):
            best = run
    if not best:
        raise ValueError(f"no full scale reaches {floor_db} dB at every phase")
    return best[0], best[-1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    points = [(fs * 1e-6, phase) for fs in FULL_SCALES_UA for phase in PHASES]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.workers) as pool:
        try:
            rows = list(pool.map(lambda point: model.tone_sndr(Path(scratch), TYPICAL, *point), points))
        except (RecordError, ValueError) as error:
            print(f"sweep: {error}", file=sys.stderr)
            return 1

    Path(args.csv).parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as table:
        writer = csv.DictWriter(table, ["full_scale_ua", "phase", "sndr_db"])
        writer.writeheader()
        for row in rows:
            writer.writerow({"full_scale_ua": f"{row['full_scale_ua']:.4f}", "phase": f"{row['phase']:.4f}",
                             "sndr_db": f"{row['sndr_db']:.3f}"})

    for row in rows:
        if row["sndr_db"] < 58:
            print(f"below 58 dB: full scale {row['full_scale_ua']:.3f} uA, phase {row['phase']:.3f} rad, "
                  f"{row['sndr_db']:.2f} dB")
    low, high = widest_window(rows, FLOOR_DB, LOWEST_UA)
    print(f"widest window from {LOWEST_UA} uA at {FLOOR_DB} dB or more: {low:.3f} to {high:.3f} uA, "
          f"centre {(low + high) / 2:.3f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
