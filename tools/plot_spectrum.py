"""Plot of the model's output spectrum at the trimmed full scale, from the records that the model bench leaves in its run folder."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cahlux import model, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a model run folder, holding command.log and the tone records")
    parser.add_argument("png")
    args = parser.parse_args()

    # RECORD AT THE TRIMMED FULL SCALE, FIRST PHASE
    found = model.figures((Path(args.run) / "command.log").read_text(), ["code", "full_scale_ua"])
    code, full_scale = int(found["code"]), found["full_scale_ua"]
    records = sorted(Path(args.run).glob("tone_*n_0.000.bits"),
                     key=lambda path: abs(float(path.name.split("_")[1][:-1]) / 1e3 - full_scale))
    if not records:
        raise SystemExit(f"plot_spectrum: no tone records in {args.run}")
    bits = spectrum.read_bitstream(records[0], model.COUNT)
    _, _, power = spectrum.power_spectrum(bits)
    tone = spectrum.coherent_bin(model.FREQUENCY, model.RATE, model.COUNT)
    band = model.COUNT // (2 * model.OSR)
    result = spectrum.sndr(bits, tone, band)

    # dB against a full-scale sine of the ones-density (amplitude 0.5)
    frequency = np.arange(len(power)) * model.RATE / model.COUNT
    level = 10 * np.log10(np.maximum(power, 1e-30) / 0.125)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.semilogx(frequency[1:], level[1:], color="#2050a0", linewidth=0.5)
    axes.axvline(model.RATE / (2 * model.OSR), color="#c03030", linewidth=1, label="19.53 kHz band edge")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS, Hann)")
    axes.set_xlim(frequency[1], model.RATE / 2)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"model, code {code:04b}, full scale {full_scale:.3f} uA, first tone phase: "
                   f"SNDR {result['sndr_db']:.1f} dB at OSR {model.OSR}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
