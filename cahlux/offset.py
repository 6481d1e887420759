"""Dark charge a cycle and one packet step of the sum_offset bench, the offset current and the dark ones-density."""

import sys
from pathlib import Path

import numpy as np

from cahlux.records import RecordError, bench_main, read_schedule, read_waveforms, sample

SCHEDULE_KEYS = ("period", "first_edge", "sample_lead", "dark_decisions", "packet_decisions",
                 "cint_f", "cped_f", "vref_v", "idark_a")


def decision_span(schedule, key):
    """First and last decision of a span, checked to be whole and rising."""
    values = schedule[key]
    if len(values) != 2 or values[0] != int(values[0]) or values[1] != int(values[1]):
        raise RecordError(f"{key} needs two whole decision numbers, got {values}")
    first, last = int(values[0]), int(values[1])
    if first < 0 or last <= first:
        raise RecordError(f"{key} {first} to {last} is not a rising span")
    return first, last


def dark_and_packet(time, out, pd, schedule):
    period = schedule["period"][0]
    if period <= 0:
        raise RecordError("schedule has a non-positive period")
    for key in ("cint_f", "cped_f", "vref_v"):
        if schedule[key][0] <= 0:
            raise RecordError(f"schedule has a non-positive {key}")

    def instants(first, last):
        return schedule["first_edge"][0] + period * np.arange(first, last + 1) - schedule["sample_lead"][0]

    # dark rise
    dark_first, dark_last = decision_span(schedule, "dark_decisions")
    dark_out = sample(time, out, instants(dark_first, dark_last))
    rises = np.diff(dark_out)
    rise = (dark_out[-1] - dark_out[0]) / (dark_last - dark_first)

    # packet step
    # The span holds the packet cycle and what follows it, each cycle also carrying the
    # dark rise, so the step is the dark rise of the span less the output's change.
    packet_first, packet_last = decision_span(schedule, "packet_decisions")
    packet_out = sample(time, out, instants(packet_first, packet_last))
    step = rise * (packet_last - packet_first) - (packet_out[-1] - packet_out[0])
    if step <= abs(rise):
        raise RecordError(f"packet step {step:.4g} V is not above the dark rise {rise:.4g} V")

    cint = schedule["cint_f"][0]
    net_dark = cint * rise / period
    pedestal = schedule["cped_f"][0] * schedule["vref_v"][0] / period
    return {
        "rise": rise,
        "rise_spread": np.ptp(rises),
        "step": step,
        "pd_mean": sample(time, pd, instants(dark_first, dark_last)).mean(),
        "net_dark": net_dark,
        "pedestal": pedestal,
        # what the summing node's offset, the switches' injection and Cped's own mismatch
        # add to the pedestal's nominal current, negative where they eat into it
        "offset": net_dark - pedestal - schedule["idark_a"][0],
        "packet": cint * step / period,
        "density": rise / step,
    }


def measure(folder, bench):
    folder = Path(folder)
    schedule = read_schedule(folder / f"{bench}.schedule", SCHEDULE_KEYS)
    time, waves = read_waveforms(folder / f"{bench}.dat", ["out", "pd"])
    return dark_and_packet(time, waves["out"], waves["pd"], schedule)


def report(result):
    print(f"dark_rise_mv = {1e3 * result['rise']:.5f}")
    print(f"rise_spread_mv = {1e3 * result['rise_spread']:.5f}")
    print(f"step_v = {result['step']:.5f}")
    print(f"pd_mv = {1e3 * result['pd_mean']:.4f}")
    print(f"net_dark_na = {1e9 * result['net_dark']:.4f}")
    print(f"pedestal_na = {1e9 * result['pedestal']:.4f}")
    print(f"offset_na = {1e9 * result['offset']:.4f}")
    print(f"packet_ua = {1e6 * result['packet']:.4f}")
    print(f"dark_ones_pct = {100 * result['density']:.4f}")


def main(argv):
    return bench_main(argv, "offset", measure, report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
