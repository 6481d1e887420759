"""Plot of the model's SNDR against full scale, from the table that cahlux.sweep writes."""

import argparse
import csv
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cahlux.trim import TARGET_UA  # noqa: E402

LIMIT_DB = 58.0
WINDOW_UA = (5.22, 5.38)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()

    points = defaultdict(list)
    with open(args.csv, newline="") as table:
        for row in csv.DictReader(table):
            points[float(row["full_scale_ua"])].append(float(row["sndr_db"]))
    if not points:
        raise SystemExit(f"plot_sndr: no rows in {args.csv}")
    full_scales = sorted(points)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.axvspan(*WINDOW_UA, color="#d8e8d0", label="trim window")
    for fs in full_scales:
        axes.plot([fs] * len(points[fs]), points[fs], ".", color="#9db4d8", markersize=2)
    axes.plot(full_scales, [min(points[fs]) for fs in full_scales], color="#2050a0", linewidth=1,
              label="worst of three tone phases")
    axes.axhline(LIMIT_DB, color="#c03030", linewidth=1, label="58 dB")
    axes.axvline(TARGET_UA, color="#207020", linewidth=1, linestyle="--", label=f"target {TARGET_UA} uA")
    axes.set_xlabel("packet-rate full scale (uA)")
    axes.set_ylabel("SNDR at OSR 128 (dB)")
    axes.set_xlim(full_scales[0], full_scales[-1])
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
