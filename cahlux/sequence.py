"""Channel switch sequence of the four-channel front end: kept words on transistors and on the model, compared word by word."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cahlux import icarus, trim
from cahlux.records import RecordError, read_waveforms, sample
from cahlux.residual import FULL_SCALE_INPUT

# SEQUENCE
CHANNELS = 4
CURRENTS = (5.0e-6, 0.5e-6, 3.5e-6, 1.5e-6)
SWITCHED = 1                            # its visit switches from 5 uA to 0.5 uA

# DECIMATOR
RATIO = 128
TAPS = 2 * RATIO - 1
FULL_CODE = RATIO * RATIO

# VISIT TIMING
# Each visit runs alone from the previous channel, with the integrator output set to START
# at time zero. The multiplexer's retiming latches come out of the operating point in any
# state and take ch only at the first edge, so the switch waits for LEAD edges after it. START is held
# 0.1 V under the threshold to avoid a marginal first decision.
PERIOD = trim.PERIOD
FIRST_EDGE = trim.FIRST_EDGE
LEAD = 3
CH_DELAY = 2e-9
CH_EDGE = 1e-9
SAMPLE_DELAY = 0.75 * PERIOD
START = 0.65
STEP = 5e-9

# SETTLED WORD
# The model runs on with the new channel held, and its settled word is the mean of the words
# after the first two, so that no word of the mean overlaps the first kept word.
SETTLED_SKIP = 2
SETTLED_WORDS = 8

MODEL_KEYS = ("FULL_SCALE", "PEDESTAL", "RATIO", "VREF", "SETTLING_ERROR", "LEAK", "THRESHOLD",
              "OFFSET", "START", "SWITCH_CHARGE", "LATENCY")
WORKERS = 4


# WORDS

def kernel():
    """Sinc-squared weights of the 255 decisions of a word, oldest first."""
    taps = np.arange(1, TAPS + 1)
    return np.minimum(taps, 2 * RATIO - taps)


def word(decisions):
    """The decimator's word from its 255 decisions."""
    decisions = np.asarray(decisions)
    if decisions.shape != (TAPS,):
        raise RecordError(f"a word takes {TAPS} decisions, got {decisions.size}")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise RecordError("a decision is neither 0 nor 1")
    return int(np.dot(kernel(), decisions.astype(int)))


def word_figures(value):
    return {"word": value, "fraction": value / FULL_CODE, "pct": 100 * value / FULL_CODE}


def current_pct(density, full_scale):
    """A ones-density, or a difference of two, as input current in % of 5 uA."""
    return density * full_scale / FULL_SCALE_INPUT * 100


def previous(channel):
    return (channel - 1) % CHANNELS


def visit_edges(lead=LEAD):
    """Edge indices of a visit: the switch edge, which makes the old channel's last decision,
    the slack decision, and the kept word's decisions."""
    if lead < 1:
        raise ValueError("the multiplexer takes ch only at an edge, so the switch needs a lead of one edge or more")
    switch = lead
    return switch, switch + 1, np.arange(switch + 2, switch + 2 + TAPS)


def edge_time(edge):
    return FIRST_EDGE + np.asarray(edge) * PERIOD


def decision_instants(count):
    """Instants at which the decisions of the first count edges are read, in phase 2."""
    return edge_time(np.arange(count)) + SAMPLE_DELAY


def last_edge(lead=LEAD, words=1):
    """Edge of the last decision of a visit that keeps words words."""
    _, _, kept = visit_edges(lead)
    return kept[-1] + (words - 1) * RATIO


def kept_words(decisions, lead=LEAD, words=1):
    """Figures of the words kept words of a visit, in order."""
    return [kept_word(decisions, lead, n * RATIO) for n in range(words)]


def kept_word(decisions, lead=LEAD, offset=0):
    """Figures of the kept word of a visit, or of a later word offset edges on."""
    _, _, kept = visit_edges(lead)
    kept = kept + offset
    if kept[-1] >= len(decisions):
        raise RecordError(f"{len(decisions)} decisions end before edge {kept[-1]} of the word")
    return word_figures(word(np.asarray(decisions)[kept]))


# TRANSISTORS

def channel_bits(channel):
    return (channel >> 1) & 1, channel & 1


def deck(channel, code, name, lead=LEAD, currents=CURRENTS, words=1):
    """A whole-circuit deck of one visit, from the previous channel to channel."""
    top, bench, out, summing = trim.surroundings()
    if bench == "drawn_top.inc":
        raise RecordError("the drawn single-channel top has no channel select, so it cannot run a visit")
    switch, _, _ = visit_edges(lead)
    stop = edge_time(last_edge(lead, words)) + SAMPLE_DELAY + 2 * STEP
    ch_edge = edge_time(switch) + CH_DELAY - CH_EDGE / 2
    sources = "".join(f"IPD{n or ''} pd{n or ''} 0 {current:g}\n" for n, current in enumerate(currents))
    grounded = " ".join(f"v({node})=0" for node in (summing, "pd", "pd1", "pd2", "pd3"))
    return f"""{trim.head(f"whole-circuit visit of channel {channel} at code {code:04b}", top, bench)}
{sources}.ic v({out})={START} {grounded}

.control
set num_threads=1
alterparam code={code}
alterparam ch={previous(channel)}
alterparam next_ch={channel}
alterparam ch_edge={ch_edge:.6g}
reset
save {out} bs ch1 ch0
tran {STEP:g} {stop:.6g}
linearize {out} bs ch1 ch0
let out = v({out})
let bs = v(bs)
let ch1 = v(ch1)
let ch0 = v(ch0)
set wr_singlescale
set wr_vecnames
wrdata {name}.dat out bs ch1 ch0
.endc
.end
"""


def visit_decisions(record, channel, lead=LEAD, words=1):
    """Decisions of a visit's record from its first edge to the kept word's last, after checking
    the channel that the run saw at each of them."""
    count = last_edge(lead, words) + 1
    time_axis, waves = read_waveforms(record, ["out", "bs", "ch1", "ch0"])
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    instants = decision_instants(count)

    seen = 2 * (sample(time_axis, waves["ch1"], instants) > supply / 2) \
        + (sample(time_axis, waves["ch0"], instants) > supply / 2)
    expected = np.where(np.arange(count) < lead, previous(channel), channel)
    wrong = np.flatnonzero(seen != expected)
    if len(wrong):
        raise RecordError(f"{Path(record).name}: ch reads {seen[wrong[0]]:02b} at edge {wrong[0]}, "
                          f"expected {expected[wrong[0]]:02b}")

    # Read only full rail levels, to avoid counting a late or lost decision as a zero.
    levels = sample(time_axis, waves["bs"], instants)
    undecided = np.flatnonzero((levels > 0.1 * supply) & (levels < 0.9 * supply))
    if len(undecided):
        raise RecordError(f"{Path(record).name}: bs at {levels[undecided[0]]:.3f} V at the decision "
                          f"of edge {undecided[0]}")
    return (levels > supply / 2).astype(int)


def transistor_visit(folder, channel, code, lead=LEAD, currents=CURRENTS, words=1):
    name = f"visit{channel}"
    text = deck(channel, code, name, lead, currents, words)
    begun = time.monotonic()
    trim.run_deck(folder, name, text)
    seconds = time.monotonic() - begun
    decisions = visit_decisions(folder / f"{name}.dat", channel, lead, words)
    return dict(kept_word(decisions, lead), channel=channel, decisions=decisions,
                kept=kept_words(decisions, lead, words),
                cycles=(edge_time(last_edge(lead, words)) + SAMPLE_DELAY + 2 * STEP) / PERIOD, seconds=seconds)


def transistor_words(folder, code, lead=LEAD, currents=CURRENTS, words=1):
    """Run the four visits side by side at one trim code, and return each channel's kept words."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {channel: pool.submit(transistor_visit, folder, channel, code, lead, currents, words)
                for channel in range(CHANNELS)}
        return {channel: run.result() for channel, run in runs.items()}


# MODEL

def model_visit(folder, channel, parameters, lead=LEAD, currents=CURRENTS, words=1):
    """Run one visit of the model in Icarus, on for words kept words with the channel held,
    and return its decisions."""
    unknown = sorted(set(parameters) - set(MODEL_KEYS))
    if unknown:
        raise ValueError(f"no model parameter {', '.join(unknown)}")
    switch, _, kept = visit_edges(lead)
    count = kept[-1] + 1 + (words - 1) * RATIO
    run = dict({"START": START}, **parameters, FIRST_CHANNEL=previous(channel), NEXT_CHANNEL=channel,
               SWITCH=switch, COUNT=count)
    run.update({f"CURRENT{n}": current for n, current in enumerate(currents)})

    return icarus.run(folder, f"model_visit{channel}", "cahlux4_tb", ("cahlux", "cahlux4", "cahlux4_tb"), run, count)


def model_words(folder, parameters, lead=LEAD, currents=CURRENTS, switched=SWITCHED, words=1):
    """Kept words of every visit on the model, the settled word of channel switched, and the
    switch error of its first kept word against the settled one, as current in % of 5 uA."""
    if "FULL_SCALE" not in parameters:
        raise ValueError("the switch error needs the model's FULL_SCALE")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    held = SETTLED_SKIP + SETTLED_WORDS
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {channel: pool.submit(model_visit, folder, channel, parameters, lead, currents,
                                     max(held, words) if channel == switched else words)
                for channel in range(CHANNELS)}
        decisions = {channel: run.result() for channel, run in runs.items()}

    kept = {channel: dict(kept_word(bits, lead), channel=channel, decisions=bits, kept=kept_words(bits, lead, words))
            for channel, bits in decisions.items()}
    error, settled, later = switch_error(decisions[switched], parameters["FULL_SCALE"], lead)
    return {"words": kept, "settled_word": settled, "settled_words": later, "switch_error_pct": error}


def switch_error(decisions, full_scale, lead=LEAD, settled_words=SETTLED_WORDS):
    """First kept word against the mean of the settled words that follow it, as current in % of
    5 uA, with that mean and its words."""
    later = [kept_word(decisions, lead, n * RATIO)["word"] for n in range(SETTLED_SKIP, SETTLED_SKIP + settled_words)]
    settled = float(np.mean(later))
    first = kept_word(decisions, lead)["word"]
    return current_pct((first - settled) / FULL_CODE, full_scale), settled, later


# COMPARISON

def check_full_scale(full_scale):
    if not np.isfinite(full_scale) or full_scale <= 0:
        raise ValueError(f"full scale {full_scale} is not a positive current")


def compare(transistors, modelled, full_scale):
    """Model less transistors, kept word by kept word, as input current in % of 5 uA."""
    if sorted(transistors) != sorted(modelled) or not transistors:
        raise ValueError("need one transistor and one model word for every channel")
    check_full_scale(full_scale)
    differences = {channel: current_pct(modelled[channel]["fraction"] - transistors[channel]["fraction"], full_scale)
                   for channel in sorted(transistors)}
    return {"difference_pct": differences,
            "sequence_agreement_pct": max(abs(value) for value in differences.values())}


def compare_kept(transistors, modelled, full_scale):
    """Model less transistors on every kept word of every visit, as input current in % of 5 uA."""
    if sorted(transistors) != sorted(modelled) or not transistors:
        raise ValueError("need the transistors' and the model's words for every channel")
    check_full_scale(full_scale)
    differences = {}
    for channel in sorted(transistors):
        ours, theirs = transistors[channel]["kept"], modelled[channel]["kept"]
        if len(ours) != len(theirs):
            raise ValueError(f"channel {channel} keeps {len(ours)} words on transistors and {len(theirs)} on the model")
        differences[channel] = [current_pct(b["fraction"] - a["fraction"], full_scale) for a, b in zip(ours, theirs)]
    worst = max(abs(value) for values in differences.values() for value in values)
    return {"difference_pct": differences, "sequence_agreement_pct": worst}


# SEQUENCE OUTSIDE CI

def main():
    """The sequence at one corner with M kept words a visit, on transistors and on the model
    with this corner's block parameters, as the model bench takes them."""
    from cahlux import model

    parser = argparse.ArgumentParser()
    parser.add_argument("--words", type=int, default=1, help="M, kept words a visit")
    words = parser.parse_args().words
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        loop = model.loop_gain(folder)
        code, _ = trim.search(lambda code: model.packet_run(folder, code))
        with ThreadPoolExecutor(1) as pool:
            visits = pool.submit(transistor_words, folder / "visits", code, words=words)
            parameters = model.parameters_of(model.packet_run(folder, code, settling=True), loop,
                                             model.comparator_offset(folder), vref)
            parameters["SWITCH_CHARGE"] = model.switch_charge(folder)
            modelled = model_words(folder / "model", parameters, words=words)
            transistors = visits.result()
        result = compare_kept(transistors, modelled["words"], parameters["FULL_SCALE"])
    except (RecordError, ValueError, KeyError) as error:
        print(f"sequence: {error}", file=sys.stderr)
        return 1

    print(f"code {code:04b}, M = {words}, switch charge {parameters['SWITCH_CHARGE'] * 1e15:+.3f} fC")
    for channel in sorted(transistors):
        for n, (ours, theirs, difference) in enumerate(zip(transistors[channel]["kept"], modelled["words"][channel]["kept"],
                                                           result["difference_pct"][channel])):
            print(f"channel {channel} word {n + 1}: transistors {ours['word']}, model {theirs['word']}, "
                  f"difference {difference:+.4f} % FS")
        print(f"channel {channel}: {transistors[channel]['cycles']:.1f} cycles in {transistors[channel]['seconds']:.0f} s")
    print(f"sequence_agreement_pct = {result['sequence_agreement_pct']:.4f}")
    print(f"switch_error_pct = {abs(modelled['switch_error_pct']):.4f}")
    if words > SETTLED_SKIP + 1:
        error, settled, _ = switch_error(transistors[SWITCHED]["decisions"], parameters["FULL_SCALE"],
                                         settled_words=words - SETTLED_SKIP)
        print(f"transistors' settled word of channel {SWITCHED}: {settled:.1f}")
        print(f"transistor_switch_error_pct = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
