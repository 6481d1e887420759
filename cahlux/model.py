"""Real-number model with this corner's block parameters: its own trim code, SNDR across the trim window, DC agreement with the
transistors, and the channel switch sequence."""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cahlux import icarus, screen, sequence, spectrum, trim
from cahlux.residual import fit_transfer
from cahlux.records import RecordError, read_waveforms, sample

ROOT = Path(__file__).resolve().parent.parent

# TONE AND RECORD
RATE = 5e6
COUNT = 2 ** 17
SETTLE = 4096
OSR = 128
FULL_SCALE_INPUT = 5e-6
DC = FULL_SCALE_INPUT / 2
AMPLITUDE = DC * 10 ** (-3 / 20)
FREQUENCY = RATE * spectrum.coherent_bin(1e3, RATE, COUNT) / COUNT

# TRIM WINDOW
# The trimmed-full-scale rows allow 5.22 to 5.38 uA, so the SNDR row holds over all of it.
# A first-order loop's SNDR dips by over a decibel between neighbouring full scales and
# phases. 65 full scales at 32 phases missed a dip at slow that twice as many found 0.37 dB
# lower, so the screen takes 129 full scales (1.25 nA apart) at 64 phases, where doubling
# both moved the lowest by less than 0.3 dB at every corner. Icarus then runs the lowest
# screened points.
WINDOW_UA = (5.22, 5.38)
SCREEN_FULL_SCALES = 129
SCREEN_PHASES = 64
CONFIRMED = 8

# DC AGREEMENT
# The residual charge makes 20 counted cycles a level as exact as 120, and two settling cycles
# a level as exact as ten, so the transistor levels are one run of 110 cycles.
LEVELS = (0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6)
LEVEL_CYCLES = 20
LEVEL_SETTLE = 2
MODEL_DC_COUNT = 2 ** 14

# PACKET BENCH
PACKET_FIGURES = ["tail_pct", "packet_step_v", "cint_pf", "full_scale_ua", "pedestal_ua"]
SEARCH_FIGURES = ["full_scale_ua", "packet_step_v"]

# SWITCH SEQUENCE
# The model's switch error runs at every corner. The transistors' sequence, four visits of
# about 260 cycles side by side, runs at typical only.
SEQUENCE_CORNER = "tt"

# COMPARATOR RAMP
RAMP_EDGE = 50e-9
RAMP_CYCLES = 30
MIXED_CYCLES = 5  # 1 mV of the ramp


def block_deck(bench, replace=()):
    """A committed bench deck with the sign-off models and netlist included after its title."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = "\n".join(lines[1:])
    for old, new in replace:
        if old not in body:
            raise RecordError(f"{bench}: no line '{old}' to replace")
        body = body.replace(old, new)
    body = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / 'benches' / match.group(1)}",
                  body, flags=re.MULTILINE | re.IGNORECASE)
    return (f"{lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")


def figures(text, names):
    """'name = value' lines that a deck printed, every one of them required."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise RecordError(f"expected one '{name} = value' line, found {len(matches)}")
        value = float(matches[0])
        if not math.isfinite(value):
            raise RecordError(f"{name} is {matches[0]}")
        found[name] = value
    return found


# BLOCK PARAMETERS

def loop_gain(folder):
    text = trim.run_deck(folder, "ota_loop", block_deck("ota_loop"))
    return figures(text, ["dc_gain_db", "vth_v"])


def packet_run(folder, code, settling=False):
    """Packet, pedestal and integrating capacitance of one trim code from dac_settle, and with
    settling the packet's settling tail too."""
    replace = [(".param code=0", f".param code={code}")]
    if not settling:
        replace.append((".param settling=1", ".param settling=0"))
    name = f"dac_settle_{code:02d}" + ("_settling" if settling else "")
    text = trim.run_deck(folder, name, block_deck("dac_settle", replace))
    return figures(text, PACKET_FIGURES if settling else SEARCH_FIGURES)


def switch_charge(folder):
    """Charge that one select change draws from the summing node, from the multiplexer's bench."""
    text = trim.run_deck(folder, "inmux", block_deck("inmux"))
    return figures(text, ["switch_charge_fc"])["switch_charge_fc"] * 1e-15


def trip_offset(record):
    """Mean of the rising and falling trip points of the ramp, each the middle of its zone of mixed decisions."""
    time, waves = read_waveforms(record, ["inp", "inn", "q"])
    edges = RAMP_EDGE + trim.PERIOD * np.arange(2 * RAMP_CYCLES)
    overdrive = sample(time, waves["inp"] - waves["inn"], edges + 2e-9)
    decisions = sample(time, waves["q"], edges + 90e-9) > float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

    trips = []
    for part, rising in ((slice(0, RAMP_CYCLES), True), (slice(RAMP_CYCLES, 2 * RAMP_CYCLES), False)):
        after = decisions[part] if rising else ~decisions[part]
        first_after = np.argmax(after)
        last_before = len(after) - 1 - np.argmax(~after[::-1])
        if after[0] or not after[-1] or last_before - first_after > MIXED_CYCLES:
            raise RecordError(f"the {'rising' if rising else 'falling'} ramp does not cross the trip point once")
        trips.append((overdrive[part][first_after] + overdrive[part][last_before]) / 2)
    return sum(trips) / 2


def comparator_offset(folder):
    trim.run_deck(folder, "comparator_ramp", block_deck("comparator_ramp"))
    return trip_offset(folder / "comparator_ramp.dat")


def transistor_levels(folder, code, step):
    """Whole circuit at the five levels, one run, and its best-fit transfer."""
    record = trim.run_levels(folder, code, LEVEL_CYCLES, LEVELS, "levels", LEVEL_SETTLE)
    densities = [level["density"] for level in trim.densities(record, code, LEVEL_CYCLES, LEVELS, step, LEVEL_SETTLE)]
    return densities, fit_transfer(LEVELS, densities)


def agreement(modelled, transistors, full_scale):
    """Model less transistors at each level, as input current in % of 5 uA."""
    modelled, transistors = np.asarray(modelled, dtype=float), np.asarray(transistors, dtype=float)
    if len(modelled) != len(transistors) or not len(modelled):
        raise ValueError("need one model and one transistor density at every level")
    if not np.all(np.isfinite(modelled)) or not np.all(np.isfinite(transistors)):
        raise ValueError("a density is not finite")
    return sequence.current_pct(modelled - transistors, full_scale)


# MODEL IN ICARUS

def simulate(folder, name, parameters, count, settle):
    """Compile the model and its testbench with these parameters, run it and read its bitstream."""
    return icarus.run(folder, name, "cahlux_tb", ("cahlux", "cahlux_tb"),
                      dict(parameters, COUNT=count, SETTLE=settle), count)


def tone_bits(folder, parameters, full_scale, phase, name):
    run = dict(parameters, FULL_SCALE=full_scale, DC=DC, AMPLITUDE=AMPLITUDE,
               FREQUENCY=FREQUENCY, PHASE=phase)
    return simulate(folder, name, run, COUNT, SETTLE)


def tone_result(bits, full_scale, phase):
    result = spectrum.sndr(bits, spectrum.coherent_bin(FREQUENCY, RATE, COUNT), COUNT // (2 * OSR))
    return {"full_scale_ua": full_scale * 1e6, "phase": phase, "sndr_db": result["sndr_db"]}


def tone_sndr(folder, parameters, full_scale, phase):
    bits = tone_bits(folder, parameters, full_scale, phase, f"tone_{full_scale * 1e9:.0f}n_{phase:.3f}")
    return tone_result(bits, full_scale, phase)


def window_points(count=SCREEN_FULL_SCALES, phases=SCREEN_PHASES):
    full_scales = np.linspace(WINDOW_UA[0], WINDOW_UA[1], count) * 1e-6
    return full_scales, [2 * math.pi * k / phases for k in range(phases)]


def confirmed_lowest(folder, parameters, full_scales, phases, confirmed=CONFIRMED):
    """Lowest SNDR over the window: the screen over every point, then the model in Icarus at the
    lowest screened points, each of whose bitstreams must equal the screen's."""
    rows = screen.grid(parameters, full_scales, phases, COUNT, SETTLE, DC, AMPLITUDE, FREQUENCY, COUNT // (2 * OSR))
    rows.sort(key=lambda row: row["sndr_db"])
    tones = []
    for row in rows[:confirmed]:
        name = f"window_{row['full_scale'] * 1e12:.0f}p_{row['phase']:.4f}"
        bits = tone_bits(folder, parameters, row["full_scale"], row["phase"], name)
        screened = screen.point(parameters, row["full_scale"], row["phase"], COUNT, SETTLE, DC, AMPLITUDE, FREQUENCY)
        differ = int(np.sum(bits != screened))
        if differ:
            raise RecordError(f"{name}: the screen and the model differ in {differ} decisions")
        tones.append(tone_result(bits, row["full_scale"], row["phase"]))
    return rows, tones


def model_density(folder, parameters, level):
    name = f"dc{round(level * 1e8):03d}"
    run = dict(parameters, DC=level, AMPLITUDE=0.0)
    return float(simulate(folder, name, run, MODEL_DC_COUNT, 1024).mean())


def parameters_of(packet, loop, offset, vref):
    """Model parameters from the block runs at one corner."""
    ratio = packet["packet_step_v"] / vref
    return {
        "FULL_SCALE": packet["full_scale_ua"] * 1e-6,
        "PEDESTAL": packet["pedestal_ua"] * 1e-6,
        "RATIO": ratio,
        "VREF": vref,
        "SETTLING_ERROR": packet["tail_pct"] / 100,
        "LEAK": ratio * 10 ** (-loop["dc_gain_db"] / 20),
        "THRESHOLD": loop["vth_v"],
        "OFFSET": offset,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        # BLOCK RUNS
        # The search's short packet runs first, then two ngspice at a time: the transistor
        # levels beside the comparator ramp and the chosen code's settling run.
        loop = loop_gain(folder)
        code, packets = trim.search(lambda code: packet_run(folder, code))
        step_ua = trim.weight_step(packets)
        with ThreadPoolExecutor(1) as pool, ThreadPoolExecutor(1) as visits:
            transistor_visits = None
            if os.environ.get("SIGNOFF_CORNER") == SEQUENCE_CORNER:
                transistor_visits = visits.submit(sequence.transistor_words, folder / "sequence", code)
            levels = pool.submit(transistor_levels, folder, code, packets[code]["packet_step_v"])
            offset = comparator_offset(folder)
            packet = packet_run(folder, code, settling=True)
            parameters = parameters_of(packet, loop, offset, vref)
            for key, value in parameters.items():
                print(f"model {key} = {value:.6g}")
            print(f"integrating capacitance {packet['cint_pf']:.4f} pF, trim step {step_ua:.4f} uA")

            # SNDR ACROSS THE TRIM WINDOW
            trimmed = tone_sndr(folder, parameters, parameters["FULL_SCALE"], 0.0)
            print(f"trimmed full scale {trimmed['full_scale_ua']:.4f} uA, phase 0: SNDR {trimmed['sndr_db']:.2f} dB")
            rows, tones = confirmed_lowest(folder, parameters, *window_points())
            print(f"screened {len(rows)} points from {WINDOW_UA[0]} to {WINDOW_UA[1]} uA, "
                  f"median SNDR {np.median([row['sndr_db'] for row in rows]):.2f} dB")
            for tone in tones:
                print(f"full scale {tone['full_scale_ua']:.4f} uA, phase {tone['phase']:.4f} rad: "
                      f"SNDR {tone['sndr_db']:.2f} dB, same decisions as the screen")
            worst = spectrum.lowest(tones)

            # SWITCH SEQUENCE
            charge = switch_charge(folder)
            print(f"switch charge {charge * 1e15:+.3f} fC")
            switched = sequence.model_words(folder / "sequence", dict(parameters, SWITCH_CHARGE=charge))
            agreement_of_words = None
            if transistor_visits is not None:
                words = transistor_visits.result()
                agreement_of_words = sequence.compare(words, switched["words"], parameters["FULL_SCALE"])
                for channel in sorted(words):
                    print(f"visit of channel {channel}: transistors {words[channel]['word']}, "
                          f"model {switched['words'][channel]['word']}, "
                          f"difference {agreement_of_words['difference_pct'][channel]:+.4f} % FS")

            # DC AGREEMENT
            # The transistors only compare: nothing of the model comes from these runs.
            transistors, fit = levels.result()
        modelled = [model_density(folder, parameters, level) for level in LEVELS]
        differences = agreement(modelled, transistors, fit["full_scale_ua"] * 1e-6)
    except (RecordError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for level, m, t, difference in zip(LEVELS, modelled, transistors, differences):
        print(f"level {level * 1e6:.2f} uA: transistors {t:.5f}, model {m:.5f}, difference {difference:+.4f} % FS")
    print(f"predicted full scale {packet['full_scale_ua']:.4f} uA, pedestal {packet['pedestal_ua'] * 1e3:.1f} nA; "
          f"transistors fitted {fit['full_scale_ua']:.4f} uA, {fit['zero_density'] * fit['full_scale_ua'] * 1e3:.1f} nA")
    print(f"code = {code}")
    print(f"full_scale_ua = {packet['full_scale_ua']:.4f}")
    print(f"pedestal_na = {packet['pedestal_ua'] * 1e3:.2f}")
    print(f"fitted_full_scale_ua = {fit['full_scale_ua']:.4f}")
    print(f"fitted_pedestal_na = {fit['zero_density'] * fit['full_scale_ua'] * 1e3:.2f}")
    print(f"sndr_db = {worst['sndr_db']:.2f}")
    print(f"sndr_full_scale_ua = {worst['full_scale_ua']:.4f}")
    print(f"sndr_phase_rad = {worst['phase']:.4f}")
    print(f"agreement_pct = {np.abs(differences).max():.4f}")
    print(f"switched channel's first kept word {switched['words'][sequence.SWITCHED]['word']}, settled {switched['settled_word']:.1f}")
    print(f"switch_error_pct = {abs(switched['switch_error_pct']):.4f}")
    if agreement_of_words is not None:
        print(f"sequence_agreement_pct = {agreement_of_words['sequence_agreement_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
