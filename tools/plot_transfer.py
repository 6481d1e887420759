"""Plot of ones-density against photocurrent and its deviation from the best-fit line, from the level lines of modulator_dc runs."""

import argparse
import re
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cahlux.residual import FULL_SCALE_INPUT, fit_transfer  # noqa: E402

LEVEL = re.compile(r"^level (\S+) uA: ones \d+, residual \S+, density (\S+)$", re.MULTILINE)
COLOURS = {"tt": "#2050a0", "slow": "#c03030", "fast": "#207020"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the spec folder of a signoff run, holding modulator_dc/CORNER/command.log")
    parser.add_argument("png")
    args = parser.parse_args()

    figure, (transfer, deviation) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for corner, colour in COLOURS.items():
        log = Path(args.run) / "modulator_dc" / corner / "command.log"
        levels = LEVEL.findall(log.read_text()) if log.is_file() else []
        if len(levels) != 5:
            raise SystemExit(f"plot_transfer: {log} holds {len(levels)} level lines, expected 5")
        currents = np.array([float(current) for current, _ in levels]) * 1e-6
        densities = np.array([float(density) for _, density in levels])
        fit = fit_transfer(currents, densities)

        transfer.plot(currents * 1e6, densities, "o", color=colour, markersize=4,
                      label=f"{corner}, full scale {fit['full_scale_ua']:.2f} uA")
        line = np.linspace(0, 5e-6, 2)
        transfer.plot(line * 1e6, fit["slope"] * line + fit["intercept"], color=colour, linewidth=0.8)
        deviation.plot(currents * 1e6, 100 * fit["deviation"] / FULL_SCALE_INPUT, "o-", color=colour,
                       markersize=4, linewidth=0.8, label=corner)

    transfer.set_ylabel("ones-density")
    transfer.grid(True, linewidth=0.3)
    transfer.legend(fontsize=7)
    deviation.set_xlabel("photocurrent (uA)")
    deviation.set_ylabel("deviation (% of 5 uA)")
    deviation.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
