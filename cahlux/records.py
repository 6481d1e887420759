"""Readers for the records that the cahlux benches write."""

import os
import sys
from pathlib import Path

import numpy as np


class RecordError(RuntimeError):
    """A bench record is missing, truncated or unreadable."""


def read_waveforms(path, names):
    """Read an ngspice wrdata file (single scale, vector names) on a uniform time grid."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: record has no data")

    header = lines[0].split()
    expected = ["time"] + list(names)
    if header != expected:
        raise RecordError(f"{path}: columns {header}, expected {expected}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * np.mean(steps):
        raise RecordError(f"{path}: time is not a uniform, rising grid")
    return time, {name: data[:, k + 1] for k, name in enumerate(names)}


def read_schedule(path, required):
    """Read 'key value [value ...]' lines into lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such schedule")
    schedule = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise RecordError(f"{path}:{number}: key without a value")
        try:
            schedule[fields[0]] = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    missing = [key for key in required if key not in schedule]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return schedule


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"record spans {time[0]:.4g} to {time[-1]:.4g} s, "
                          f"samples reach {instants.min():.4g} to {instants.max():.4g} s")
    return np.interp(instants, time, values)


def counted_cycles(schedule, level):
    """Clock edges of the counted cycles of one level, settling cycles skipped."""
    settle = int(schedule["settle_cycles"][0])
    count = int(schedule["count_cycles"][0])
    start = level * (settle + count) + settle
    cycles = np.arange(start, start + count)
    return schedule["first_edge"][0] + cycles * schedule["period"][0]


def decisions(time, bitstream, edges, schedule):
    """Latched decision of each cycle, read in its phase 2."""
    period = schedule["period"][0]
    return sample(time, bitstream, edges + 0.75 * period) > schedule["threshold"][0]


def bench_main(argv, program, measure, report):
    """Entry point of a bench's post step: measure the run folder, print the figures."""
    if len(argv) != 2:
        print(f"usage: python3 -m cahlux.{program} BENCH", file=sys.stderr)
        return 2
    try:
        result = measure(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    except (RecordError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0
