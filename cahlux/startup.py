"""Start-up time at zero photocurrent, as a bound over the states that the supply ramp can leave."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cahlux import trim
from cahlux.model import block_deck
from cahlux.records import RecordError, decisions, read_waveforms, sample

# CLOCK AND RAMP
PERIOD = 200e-9
FIRST_EDGE = 10e-9
SAMPLE_LEAD = 5e-9
THRESHOLD = 0.8  # V on bs, over the 1.62 V of the slow corner's half supply
RAMP = 10e-6
SUPPLY_UP = 0.9 * RAMP

# DECISION WINDOW
# The loop regulates while the output at each decision lies from one packet step under
# vth to just over it.
STEP = 0.3
MARGIN = 0.05

# RUNS
# The ramp run ends 10 us after the ramp. The floor run starts at full supply with the
# output at ground and the summing node at vref. Each stray packet moves the summing node
# a sixth of the way to vref and plate B is grounded every phase 1, so no ramp leaves
# it higher. The proof run starts 30 mV under vth, about ten cycles of lift, so that its
# first packet comes from the lift and not from the latch's state at time zero, and ends
# after its second packet.
RAMP_STOP = 20.2e-6
FULL_STOP = 130.2e-6
FLOOR_OUT = 0.0
FLOOR_STOP = 14e-6
PROOF_BELOW = 0.03
PROOF_STOP = 26.5e-6
RATE_SPAN = 4e-6
FIRST_PROOF_CYCLE = 3

# The three runs read the pedestal's lift on their own. Rates further apart than this
# mean that one run does not show the lift of the others.
RATE_AGREEMENT = 0.25

RECORD = ["out", "bs", "vth", "sum"]


def record_deck(bench, parameters, solver):
    """A start-up deck with the sign-off blocks in place of the cells' includes."""
    replace = [(".include ../cells/cahlux4.spice", trim.top_cell())]
    replace += [(f".param {old}", f".param {new}") for old, new in parameters]
    deck = block_deck(bench, replace)
    if solver == "klu":
        deck = deck.replace("\n.control\n", "\n.options klu\n.control\n", 1)
    return deck


def ramp_deck(solver="sparse", stop=RAMP_STOP):
    return record_deck("power_up", [("stop=20.2u", f"stop={stop:.6g}")], solver)


def state_deck(out0, sum0, stop, below=0.0, solver="sparse"):
    parameters = [("below=0 out0=0 sum0=0 stop=20u",
                   f"below={below:.6g} out0={out0:.6g} sum0={sum0:.6g} stop={stop:.6g}")]
    return record_deck("power_up_state", parameters, solver)


# MEASUREMENTS

def cycles(time, waves):
    """Clock edges inside the record, the output before each, and each decision."""
    count = int((time[-1] - FIRST_EDGE - PERIOD) // PERIOD)
    if count < 2:
        raise RecordError("record holds fewer than two cycles")
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    out = sample(time, waves["out"], edges - SAMPLE_LEAD)
    bits = decisions(time, waves["bs"], edges, {"period": [PERIOD], "threshold": [THRESHOLD]})
    return edges, out, bits


def window(time, waves, edges, out):
    """vth at the record's end, and which decisions lie inside the window about it."""
    vth = float(sample(time, waves["vth"], [edges[-1]])[0])
    return vth, (out > vth - STEP - MARGIN) & (out < vth + MARGIN)


def lift_rate(edges, out, bits, start, stop):
    """Slope of the output at the decisions from start to stop, where no packet fires."""
    inside = (edges >= start) & (edges <= stop)
    if inside.sum() < 3:
        raise RecordError(f"fewer than three decisions from {start * 1e6:.2f} to {stop * 1e6:.2f} us")
    if np.any(bits[inside]):
        raise RecordError(f"a packet fires from {start * 1e6:.2f} to {stop * 1e6:.2f} us, "
                          "where the lift is read")
    return float(np.polyfit(edges[inside], out[inside], 1)[0])


def ramp_state(record):
    """Packets of the ramp, the state it leaves at full supply, and the lift at the record's end."""
    time, waves = read_waveforms(record, RECORD)
    edges, out, bits = cycles(time, waves)
    after = time >= RAMP
    if not after.any() or edges[-1] < RAMP + RATE_SPAN:
        raise RecordError("the ramp record ends before the lift can be read")
    return {
        "ramp_packets": int(np.sum(bits & (edges < RAMP))),
        "sum_after_v": float(waves["sum"][after].max()),
        "out_after_v": float(waves["out"][after].min()),
        "rate": lift_rate(edges, out, bits, edges[-1] - RATE_SPAN, edges[-1]),
    }


def floor_lift(record):
    """Output and lift at the end of the run from the floor."""
    time, waves = read_waveforms(record, RECORD)
    edges, out, bits = cycles(time, waves)
    if np.any(bits):
        raise RecordError("a packet fires in the run from the floor")
    return {
        "duration": float(edges[-1]),
        "level": float(out[-1]),
        "rate": lift_rate(edges, out, bits, edges[-1] - RATE_SPAN, edges[-1]),
    }


def proof(record):
    """First and second packets from just under vth, with every decision between them in the window."""
    time, waves = read_waveforms(record, RECORD)
    edges, out, bits = cycles(time, waves)
    vth, inside = window(time, waves, edges, out)
    packets = np.flatnonzero(bits)
    if len(packets) < 2:
        raise RecordError("the proof run fired fewer than two packets")
    first, second = packets[:2]
    if first < FIRST_PROOF_CYCLE:
        raise RecordError(f"the proof run fired at cycle {first}, before its output could reach vth")
    if not inside[first : second + 1].all():
        raise RecordError(f"a decision from cycle {first} to {second} lies outside the window")
    return {
        "start": float(out[0]),
        "first": float(edges[first]),
        "period": float(edges[second] - edges[first]),
        "rate": lift_rate(edges, out, bits, edges[first + 1], edges[second - 1]),
        "vth": vth,
    }


def full_record(record):
    """Start-up from one record of the ramp and all that follows: the first packet of the last
    stretch of decisions inside the window, which must hold a second packet."""
    time, waves = read_waveforms(record, RECORD)
    edges, out, bits = cycles(time, waves)
    _, inside = window(time, waves, edges, out)
    outside = np.flatnonzero(~inside)
    first_inside = outside[-1] + 1 if len(outside) else 0
    packets = np.flatnonzero(bits & (edges >= SUPPLY_UP) & (np.arange(len(edges)) >= first_inside))
    if len(packets) < 2:
        raise RecordError("the loop fired fewer than two packets inside its window after the ramp")
    return {"settle_us": 1e6 * (edges[packets[0]] - SUPPLY_UP), "ramp_packets": int(np.sum(bits & (edges < RAMP)))}


def compose(ramp, floor, regulated, floor_sum):
    """Start-up bound: the worst state at the end of the ramp, its lift to the proof's start,
    and the proof's first packet."""
    if ramp["sum_after_v"] > floor_sum:
        raise RecordError(f"the ramp leaves the summing node at {ramp['sum_after_v']:.3f} V, "
                          f"over the {floor_sum} V of the floor run")
    if ramp["out_after_v"] < FLOOR_OUT - 0.05:
        raise RecordError(f"the ramp leaves the output at {ramp['out_after_v']:.3f} V, under the floor run's")

    rates = [ramp["rate"], floor["rate"], regulated["rate"]]
    if min(rates) <= 0:
        raise RecordError("the output does not rise in the dark")
    if max(rates) > (1 + RATE_AGREEMENT) * min(rates):
        raise RecordError("lift rates of the three runs disagree: "
                          + ", ".join(f"{rate * 1e-3:.2f} mV/us" for rate in rates))
    if regulated["start"] <= floor["level"]:
        raise RecordError("the run from the floor ends above the proof's start")

    lift = (regulated["start"] - floor["level"]) / min(rates)
    return {
        "settle_us": 1e6 * (RAMP - SUPPLY_UP + floor["duration"] + lift + regulated["first"]),
        "lift_us": 1e6 * lift,
    }


def run_record(folder, name, deck):
    trim.run_deck(folder, name, re.sub(r"^wrdata \S+", f"wrdata {name}.dat", deck, flags=re.MULTILINE))
    return folder / f"{name}.dat"


def measure(folder, vref, solver="sparse"):
    """The ramp and floor runs one after the other, beside the proof run."""
    def ramp_and_floor():
        ramp = ramp_state(run_record(folder, "ramp", ramp_deck(solver)))
        floor = floor_lift(run_record(folder, "floor", state_deck(FLOOR_OUT, vref, FLOOR_STOP, solver=solver)))
        return ramp, floor

    def proof_run():
        return proof(run_record(folder, "proof", state_deck(0.0, 0.0, PROOF_STOP, PROOF_BELOW, solver)))

    with ThreadPoolExecutor(2) as pool:
        first = pool.submit(ramp_and_floor)
        second = pool.submit(proof_run)
        (ramp, floor), regulated = first.result(), second.result()
    return ramp, floor, regulated, compose(ramp, floor, regulated, vref)


def report(ramp, floor, regulated, bound):
    print(f"ramp: {ramp['ramp_packets']} packets, summing node up to {ramp['sum_after_v']:.3f} V and "
          f"output down to {ramp['out_after_v']:.3f} V after it, lift {ramp['rate'] * 1e-3:.2f} mV/us")
    print(f"floor: {floor['level']:.3f} V after {floor['duration'] * 1e6:.2f} us, "
          f"lift {floor['rate'] * 1e-3:.2f} mV/us")
    print(f"proof: from {regulated['start']:.3f} V, first packet at {regulated['first'] * 1e6:.2f} us, "
          f"second {regulated['period'] * 1e6:.2f} us later, lift {regulated['rate'] * 1e-3:.2f} mV/us")
    print(f"lift between the floor and the proof {bound['lift_us']:.2f} us")
    print(f"settle_us = {bound['settle_us']:.3f}")
    print(f"ramp_packets = {ramp['ramp_packets']}")
    print(f"vth_v = {regulated['vth']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--solver", choices=["sparse", "klu"], default="sparse")
    parser.add_argument("--full", action="store_true", help="also one record from the ramp to regulation")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        with ThreadPoolExecutor(1) as pool:
            full = pool.submit(run_record, folder, "full", ramp_deck(args.solver, FULL_STOP)) if args.full else None
            report(*measure(folder, vref, args.solver))
            if full:
                single = full_record(full.result())
                print(f"full_settle_us = {single['settle_us']:.3f}")
                print(f"full_ramp_packets = {single['ramp_packets']}")
    except (RecordError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
