"""Full-scale trim: code search from short whole-circuit runs, and the transfer at the code found."""

import fcntl
import os
import re
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

from cahlux.records import RecordError, read_waveforms
from cahlux.residual import level_densities

ROOT = Path(__file__).resolve().parent.parent

# DAC WEIGHTS
# The packet is base + (code xor 1110) steps, in fF at tt, from the MIM sizes in the DAC.
PATTERN = 0b1110
BASE_FF = 911.6
STEP_FF = 20.6
CINT_FF = 4000.0

# The model's sweep of SNDR against full scale (make sweep) stays at 60 dB or more at every
# tone phase from 5.20 uA, the lowest full scale that keeps the input range, to 5.40 uA.
TARGET_UA = 5.30
LEVELS = (0.5e-6, 4.5e-6)
PERIOD = 200e-9
FIRST_EDGE = 10e-9
SETTLE_CYCLES = 10
SEARCH_CYCLES = 40
IDLE_CHANNELS = (1, 2, 3)

# NGSPICE SLOTS
# Command benches together run at most this many ngspice, which leaves two of the eight
# cores to the plain decks that signoff runs beside them.
SLOTS = 6


def weight(code):
    return code ^ PATTERN


def code_of(weight_value):
    return weight_value ^ PATTERN


def schedule(count, levels=LEVELS, settle=SETTLE_CYCLES):
    return {
        "period": [PERIOD],
        "first_edge": [FIRST_EDGE],
        "settle_cycles": [settle],
        "count_cycles": [count],
        "levels": list(levels),
        "sample_lead": [5e-9],
        "threshold": [0.8],
    }


def drawn_top():
    """The drawn top that the sign-off netlist holds, extracted flat with its routes, or None."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+(cahlux4?)\s", text, re.IGNORECASE | re.MULTILINE)
    return found.group(1).lower() if found else None


def top_cell():
    """The four-channel top and the modulator without their includes, whose blocks come from
    the sign-off netlist."""
    lines = []
    for name in ("cahlux", "cahlux4"):
        lines += (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def surroundings():
    """The top's subcircuits, the bench around them, and the integrator output and summing
    node as the bench names them.

    A drawn top carries its own routes, so it gets no route estimates. In the flat
    four-channel top the modulator's output is the net xmod_out. Elsewhere the modulator
    sits in the four-channel top on channel 0.
    """
    top = drawn_top()
    if top == "cahlux4":
        return "", "four_channel.inc", "xdut.xmod_out", "xdut.sum"
    if top == "cahlux":
        return "", "drawn_top.inc", "xdut.out", "pd"
    return top_cell(), "whole_circuit.inc", "xdut.xmod.out", "xdut.sum"


def photocurrent(count, levels=LEVELS, settle=SETTLE_CYCLES):
    """DC levels, each held for its settling and counted cycles."""
    span = (settle + count) * PERIOD
    points = []
    for level, current in enumerate(levels):
        start = 0.0 if level == 0 else FIRST_EDGE + level * span + 1e-9
        points += [f"{start:.6g} {current:g}", f"{FIRST_EDGE + (level + 1) * span:.6g} {current:g}"]
    return "pwl(" + " ".join(points) + ")"


def head(title, top, bench, reltol=None):
    """Title, models, netlist, the bench around the top, solver and supplies of a whole-circuit deck."""
    options = "klu" if reltol is None else f"klu reltol={reltol:g}"
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{top}
.include {ROOT / 'benches' / bench}
* KLU, as in pd_bias
.options {options}

VAVDD avdd_source 0 {{vdd}}
RAVDD avdd_source avdd 0.5
VDVDD dvdd_source 0 {{vdd}}
RDVDD dvdd_source dvdd 0.5"""


def deck(code, count, levels, name, settle=SETTLE_CYCLES, idle=None, reltol=None):
    """A whole-circuit deck on channel 0. idle gives the idle channels' photocurrent at each
    level, and their photodiode voltages are then written to a record of their own."""
    stop = FIRST_EDGE + len(levels) * (settle + count) * PERIOD + PERIOD
    top, bench, out, summing = surroundings()
    idle_sources = idle_vectors = idle_record = ""
    if idle is not None:
        wave = photocurrent(count, idle, settle)
        idle_sources = "".join(f"IIDLE{n} pd{n} 0 {wave}\n" for n in IDLE_CHANNELS)
        idle_vectors = "".join(f" pd{n}" for n in IDLE_CHANNELS)
        idle_record = "".join(f"let idle{n} = v(pd{n})\n" for n in IDLE_CHANNELS)
        idle_record += f"wrdata {name}_idle.dat" + "".join(f" idle{n}" for n in IDLE_CHANNELS) + "\n"
    grounded = " ".join(f"v({node})=0" for node in dict.fromkeys((summing, "pd")))
    return f"""{head(f"whole-circuit run at code {code:04b}", top, bench, reltol)}
IPD pd 0 {photocurrent(count, levels, settle)}
{idle_sources}.ic v({out})=0.75 {grounded}

.control
set num_threads=1
alterparam code={code}
reset
save {out} bs trim3 trim2 trim1 trim0{idle_vectors}
tran 5n {stop:.6g}
linearize {out} bs trim3 trim2 trim1 trim0{idle_vectors}
let out = v({out})
let bs = v(bs)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat out bs trim3 trim2 trim1 trim0
{idle_record}.endc
.end
"""


@contextmanager
def ngspice_slot():
    """Hold one of the slots that every command bench's ngspice shares.

    signoff starts the command benches of all corners side by side, and each may run two
    or three decks, so without a shared count they start more ngspice than there are
    cores. A slot is an exclusive lock on a file in the slot folder, which the system drops
    when the process ends.
    """
    folder = Path(os.environ.get("CAHLUX_SLOTS", ROOT / "build" / "ngspice-slots"))
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for slot in range(SLOTS):
            handle = open(folder / f"slot{slot}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield slot
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(0.5)


def run_deck(folder, name, text):
    """Run one deck on one thread and return what it printed."""
    (folder / f"{name}.sp").write_text(text)
    with ngspice_slot():
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RecordError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def run_levels(folder, code, count, levels=LEVELS, name=None, settle=SETTLE_CYCLES, idle=None, reltol=None):
    """Run the whole circuit at one code, and return its record."""
    name = name or f"code{code:02d}_{count}"
    run_deck(folder, name, deck(code, count, levels, name, settle, idle, reltol))
    return folder / f"{name}.dat"


def transfer(folder, code, count):
    """Run the whole circuit at one code, and fit its two levels."""
    return fit_code(run_levels(folder, code, count), code, count)


def read_run(record, code):
    """Time and waves of a whole-circuit record, after checking the code that the run saw."""
    inputs = [f"trim{bit}" for bit in (3, 2, 1, 0)]
    time, waves = read_waveforms(record, ["out", "bs"] + inputs)
    half_supply = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    applied = sum(int(waves[f"trim{bit}"][-1] > half_supply) << bit for bit in range(4))
    if applied != code:
        raise RecordError(f"the run at code {code:04b} saw trim inputs {applied:04b}")
    return time, waves


def densities(record, code, count, levels=LEVELS, step=None, settle=SETTLE_CYCLES):
    """Ones-density of every level, after checking the code that the run saw."""
    time, waves = read_run(record, code)
    plan = schedule(count, levels, settle)
    plan["step_v"] = [step or float(os.environ.get("SIGNOFF_VREF", "1.0"))
                      * (BASE_FF + STEP_FF * weight(code)) / CINT_FF]
    return level_densities(time, waves["out"], waves["bs"], plan)


def fit_code(record, code, count):
    """Full scale and range from a two-level record."""
    return fit_levels(*densities(record, code, count), code, count)


def fit_levels(low, high, code, count):
    """Full scale and range from the densities of a low and a high level."""
    if high["ones"] >= count:
        raise RecordError(f"code {code:04b} gives a one at every decision at {high['current'] * 1e6:.2f} uA")
    slope = (high["density"] - low["density"]) / (high["current"] - low["current"])
    if slope <= 0:
        raise RecordError(f"ones-density does not rise with current at code {code:04b}")
    intercept = low["density"] - slope * low["current"]
    return {"code": code, "full_scale_ua": 1e6 / slope, "range_ua": 1e6 * (1 - intercept) / slope,
            "pedestal_ua": 1e6 * intercept / slope, "levels": (low, high)}


def weight_step(results):
    """Full scale a weight step, between the two measured codes furthest apart, or from the
    capacitor weights where only one code was measured."""
    points = sorted((weight(code), result["full_scale_ua"]) for code, result in results.items())
    (low_weight, low), (high_weight, high) = points[0], points[-1]
    if high_weight == low_weight:
        return high * STEP_FF / (BASE_FF + high_weight * STEP_FF)
    return (high - low) / (high_weight - low_weight)


def closest(full_scales):
    """Code whose full scale is closest to the target."""
    if not full_scales:
        raise RecordError("no code to pick from")
    return min(full_scales, key=lambda code: abs(full_scales[code] - TARGET_UA))


def search(measure):
    """The highest weight, the code that the capacitor weights predict from it, and its
    neighbour towards the target when the prediction misses by more than half a step.

    The search starts from the top because the lowest weights saturate at 4.5 uA at fast.
    measure(code) returns a dict with the code's full_scale_ua. Returns the code closest to the
    target and every result by code.
    """
    results = {}

    def run(weight_value):
        code = code_of(weight_value)
        if code not in results:
            results[code] = measure(code)
            print(f"search code {code:04b}: full scale {results[code]['full_scale_ua']:.4f} uA")
        return results[code]["full_scale_ua"]

    top = run(15)
    predicted = min(max(round(15 - (top - TARGET_UA) / weight_step(results)), 0), 15)
    found = run(predicted)
    if abs(found - TARGET_UA) > weight_step(results) / 2:
        run(min(max(predicted + (1 if found < TARGET_UA else -1), 0), 15))
    if weight_step(results) <= 0:
        raise RecordError("full scale does not rise with the trim weight")

    return closest({code: result["full_scale_ua"] for code, result in results.items()}), results


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        code, results = search(lambda code: transfer(folder, code, SEARCH_CYCLES))
    except (RecordError, ValueError, KeyError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    chosen = results[code]
    for level in chosen["levels"]:
        print(f"level {level['current'] * 1e6:.2f} uA: ones {level['ones']}, "
              f"residual {level['residual']:+.3f}, density {level['density']:.5f}")
    print(f"code = {code}")
    print(f"full_scale_ua = {chosen['full_scale_ua']:.4f}")
    print(f"range_ua = {chosen['range_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
