"""Ideal first-order modulator records on the bench's grid, for the measurement tests."""

import numpy as np

PERIOD = 200e-9
GRID = 5e-9
STEP = 0.30
VTH = 0.75


def schedule_text(levels, settle=10, count=120, first_edge=10e-9, step=STEP):
    return "\n".join([
        f"period {PERIOD}",
        f"first_edge {first_edge}",
        f"settle_cycles {settle}",
        f"count_cycles {count}",
        "levels " + " ".join(f"{level:g}" for level in levels),
        f"step_v {step}",
        "sample_lead 5e-9",
        "threshold 0.9",
    ]) + "\n"


def modulator_record(levels, full_scale=6e-6, settle=10, count=120, first_edge=10e-9, extra=None,
                     start=VTH - 0.1):
    """Output and bitstream of an ideal loop whose density is current / full_scale.

    extra maps a level index to a current added at that level, to plant a known deviation.
    """
    cycles = len(levels) * (settle + count) + 1
    starts = first_edge + PERIOD * np.arange(cycles)
    start_value = np.empty(cycles)
    decisions = np.zeros(cycles, dtype=int)
    slopes = np.empty(cycles)

    value = start
    for k in range(cycles):
        level = min(k // (settle + count), len(levels) - 1)
        current = levels[level] + (extra or {}).get(level, 0.0)
        slopes[k] = current * STEP / (full_scale * PERIOD)
        start_value[k] = value
        decisions[k] = int(value > VTH)
        value += slopes[k] * PERIOD - STEP * decisions[k]

    time = np.arange(0, starts[-1] + PERIOD, GRID)
    k = np.clip(((time - first_edge) // PERIOD).astype(int), 0, cycles - 1)
    elapsed = np.maximum(time - starts[k], 0)
    out = start_value[k] + slopes[k] * elapsed - STEP * decisions[k] * (elapsed >= PERIOD / 2)
    bits = 1.8 * decisions[k]
    return time, out, bits


def write_record(folder, name, time, out, bits, levels, **kwargs):
    with open(folder / f"{name}.dat", "w") as handle:
        handle.write(" time            out             bs\n")
        for row in zip(time, out, bits):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    (folder / f"{name}.schedule").write_text(schedule_text(levels, **kwargs))


def ideal_modulator(density, start=0.0):
    """Decisions of a noiseless first-order loop driven by a ones-density."""
    integrator = start
    bits = np.empty(len(density), dtype=int)
    for n, value in enumerate(density):
        bits[n] = integrator >= 0
        integrator += value - bits[n]
    return bits


def garble(record, line=100):
    """Spoils one number of a record, as a damaged file would."""
    lines = record.read_text().splitlines()
    lines[line] = lines[line].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")


def truncate(record, keep):
    """Cuts a record to its first lines, as a run stopped early would leave it; keep may be negative."""
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:keep]) + "\n")
    return record


def write_trim_record(path, time, out, bits, code=0, rows=None):
    """A whole-circuit record as the trim decks write it, with the trim inputs at a code."""
    inputs = [1.8 * ((code >> bit) & 1) * np.ones_like(time) for bit in (3, 2, 1, 0)]
    table = np.column_stack([time, out, bits] + inputs)[:rows]
    with open(path, "w") as handle:
        handle.write(" time out bs trim3 trim2 trim1 trim0\n")
        for row in table:
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path
