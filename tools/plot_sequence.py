"""Plot of a switch sequence: each channel's kept words on transistors and on the model against time, from a make sequence run."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WORD = re.compile(r"^channel (\d) word (\d+): transistors (\d+), model (\d+), difference \S+ % FS$", re.MULTILINE)
WORD_US = 128 * 0.2
FULL_CODE = 16384
COLOURS = ("#2050a0", "#c03030", "#207020", "#a06000")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log", help="command.log of a sequence run")
    parser.add_argument("png")
    args = parser.parse_args()

    rows = [(int(channel), int(word), int(ours), int(theirs)) for channel, word, ours, theirs in
            WORD.findall(Path(args.log).read_text())]
    if not rows:
        raise SystemExit(f"plot_sequence: {args.log} holds no word lines")
    words = max(word for _, word, _, _ in rows)
    if len(rows) != 4 * words:
        raise SystemExit(f"plot_sequence: {args.log} holds {len(rows)} word lines, expected {4 * words}")

    # Each visit drops one word and keeps words words, so channel c's n-th word ends
    # (c (1 + M) + 1 + n) words after the sequence starts.
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for channel in range(4):
        ours = [(word, value) for c, word, value, _ in rows if c == channel]
        theirs = [(word, value) for c, word, _, value in rows if c == channel]
        times = [(channel * (1 + words) + 1 + word) * WORD_US for word, _ in ours]
        axes.plot(times, [value / FULL_CODE for _, value in ours], "o", color=COLOURS[channel], markersize=4,
                  label=f"channel {channel}, transistors")
        axes.plot(times, [value / FULL_CODE for _, value in theirs], "-", color=COLOURS[channel], linewidth=0.8)
    axes.set_xlabel("time from the first switch (us)")
    axes.set_ylabel("kept word / 16384")
    axes.set_title(f"switch sequence at M = {words}, lines the model", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
