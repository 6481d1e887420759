"""Plot of the model's SNDR against full scale, from the table that cahlux.sweep writes."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cahlux.sweep import worst_phase  # noqa: E402
from cahlux.trim import TARGET_UA  # noqa: E402

LIMIT_DB = 58.0
WINDOW_UA = (5.22, 5.38)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png")
    args = parser.parse_args()

    with open(args.csv, newline="") as table:
        rows = [{"full_scale_ua": float(row["full_scale_ua"]), "sndr_db": float(row["sndr_db"])}
                for row in csv.DictReader(table)]
    if not rows:
        raise SystemExit(f"plot_sndr: no rows in {args.csv}")
    worst = worst_phase(rows)
    full_scales = list(worst)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.axvspan(*WINDOW_UA, color="#d8e8d0", label="trim window")
    axes.plot([row["full_scale_ua"] for row in rows], [row["sndr_db"] for row in rows], ".",
              color="#9db4d8", markersize=2)
    axes.plot(full_scales, list(worst.values()), color="#2050a0", linewidth=1,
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
