"""Start-up time of the loop after the supply ramp, at zero photocurrent."""

import sys
from pathlib import Path

import numpy as np

from cahlux.records import RecordError, bench_main, decisions, read_schedule, read_waveforms, sample

SCHEDULE_KEYS = ("period", "first_edge", "ramp", "step_v", "margin_v", "threshold", "sample_lead")


def measure(folder, bench):
    folder = Path(folder)
    schedule = read_schedule(folder / f"{bench}.schedule", SCHEDULE_KEYS)
    time, waves = read_waveforms(folder / f"{bench}.dat", ["out", "bs", "vth"])
    period = schedule["period"][0]
    lead = schedule["sample_lead"][0]
    step = schedule["step_v"][0]
    margin = schedule["margin_v"][0]
    supply_up = 0.9 * schedule["ramp"][0]

    count = int((time[-1] - schedule["first_edge"][0] - period) // period)
    if count < 2:
        raise RecordError("record holds fewer than two cycles")
    edges = schedule["first_edge"][0] + period * np.arange(count)
    out = sample(time, waves["out"], edges - lead)
    bits = decisions(time, waves["bs"], edges, schedule)
    vth = sample(time, waves["vth"], [edges[-1]])[0]

    inside = (out > vth - step - margin) & (out < vth + margin)
    # the last cycle from which every later decision lies inside the window
    outside = np.flatnonzero(~inside)
    first_inside = outside[-1] + 1 if len(outside) else 0
    packets = np.flatnonzero(bits & (edges >= supply_up) & (np.arange(count) >= first_inside))
    if len(packets) < 2:
        raise RecordError("the loop fired fewer than two packets inside its window after the ramp")

    return {
        "settle_us": 1e6 * (edges[packets[0]] - supply_up),
        "ramp_packets": int(np.sum(bits & (edges < supply_up))),
        "packets": int(bits.sum()),
        "vth": vth,
    }


def report(result):
    print(f"settle_us = {result['settle_us']:.3f}")
    print(f"ramp_packets = {result['ramp_packets']}")
    print(f"packets = {result['packets']}")
    print(f"vth_v = {result['vth']:.4f}")


def main(argv):
    return bench_main(argv, "startup", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
