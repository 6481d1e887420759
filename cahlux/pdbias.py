"""Photodiode bias at the end of each integrating phase, the dark ones-density and the analog supply current."""

import sys
from pathlib import Path

import numpy as np

from cahlux.records import RecordError, bench_main, counted_cycles, read_schedule, read_waveforms, sample
from cahlux.residual import SCHEDULE_KEYS, level_densities


def measure(folder, bench):
    folder = Path(folder)
    schedule = read_schedule(folder / f"{bench}.schedule", SCHEDULE_KEYS)
    supply = read_schedule(folder / f"{bench}.supply", ("iavdd",))["iavdd"]
    time, waves = read_waveforms(folder / f"{bench}.dat", ["pd", "out", "bs"])
    lead = schedule["sample_lead"][0]
    if len(supply) != len(schedule["levels"]):
        raise RecordError(f"{len(supply)} supply currents for {len(schedule['levels'])} levels")

    levels = level_densities(time, waves["out"], waves["bs"], schedule)
    for level, entry in enumerate(levels):
        pd = sample(time, waves["pd"], counted_cycles(schedule, level) - lead)
        entry.update(pd_mean=pd.mean(), deviation=np.abs(pd).max(), supply=supply[level])
    return levels


def report(levels):
    for lv in levels:
        print(f"level {lv['current'] * 1e6:.2f} uA: pd mean {lv['pd_mean'] * 1e3:+.3f} mV, "
              f"worst {lv['deviation'] * 1e3:.3f} mV, avdd {lv['supply'] * 1e3:.4f} mA, "
              f"ones {lv['ones']}, residual {lv['residual']:+.3f}, density {100 * lv['density']:.4f}%")
    print(f"deviation_mv = {1e3 * max(lv['deviation'] for lv in levels):.4f}")
    print(f"iavdd_ma = {1e3 * max(lv['supply'] for lv in levels):.5f}")
    # the pedestal must keep the loop firing in the dark, against the summing-node offset
    dark = min(levels, key=lambda lv: lv["current"])
    print(f"dark_ones_pct = {100 * dark['density']:.4f}")


def main(argv):
    return bench_main(argv, "pdbias", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
