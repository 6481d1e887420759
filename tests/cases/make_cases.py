import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parent))

from synthetic import ideal_modulator  # noqa: E402

WIDTH = 64  # characters a line

# IDEAL RECORD AT OSR 128
COUNT = 2 ** 17
RATE = 5e6
TONE_HZ = 1e3
LEVEL_DBFS = -3.0

# SPOILED RECORDS
PATTERN = "".join("01101001" * 8 + "\n" for _ in range(4))
UNEVEN_COUNT = 300
UNEVEN_SEED = 2


def lines(bits, width=WIDTH):
    text = "".join(map(str, bits))
    return "".join(text[k : k + width] + "\n" for k in range(0, len(text), width))


def ideal_record(phase=0.0):
    signal_bin = round(TONE_HZ * COUNT / RATE)
    amplitude = 0.5 * 10 ** (LEVEL_DBFS / 20)
    time = (np.arange(COUNT) + 0.5) / RATE
    density = 0.5 + amplitude * np.sin(2 * np.pi * signal_bin * RATE / COUNT * time + phase)
    return ideal_modulator(density.tolist())


def uneven_bits():
    return np.random.default_rng(UNEVEN_SEED).integers(0, 2, UNEVEN_COUNT)


def spoil(text, character, position=100):
    return text[:position] + character + text[position + 1 :]


def cases():
    """Text of every generated case, by file name."""
    uneven = "".join(map(str, uneven_bits()))
    return {
        "ideal_first_order_osr128.txt": lines(ideal_record()),
        "bitstream_256.txt": PATTERN,
        "bitstream_uneven_lines.txt": f"{uneven[:7]}\n{uneven[7:200]}\n\n{uneven[200:]}",
        "bitstream_truncated.txt": PATTERN[:-10],
        "bitstream_too_long.txt": PATTERN + "0110\n",
        "bitstream_x.txt": spoil(PATTERN, "x"),
        "bitstream_z.txt": spoil(PATTERN, "z"),
        "bitstream_two.txt": spoil(PATTERN, "2"),
        "bitstream_space.txt": spoil(PATTERN, " "),
        "bitstream_empty.txt": "",
    }


def main():
    for name, text in cases().items():
        (CASES / name).write_text(text)
        print(f"{name}: {len(text)} characters")


if __name__ == "__main__":
    main()
