"""Plot of a model bitstream's spectrum, from a record that the model bench leaves in its run folder."""

import argparse

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from cahlux import model, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bits")
    parser.add_argument("png")
    parser.add_argument("--label", default="")
    args = parser.parse_args()

    bits = spectrum.read_bitstream(args.bits, model.COUNT)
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
    axes.set_title(f"{args.label} SNDR {result['sndr_db']:.1f} dB at OSR {model.OSR}".strip(), fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
