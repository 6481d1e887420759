"""Full-scale trim read from bit counts, as a tester sees the part, against the trim bench's residual charge."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from cahlux import trim
from cahlux.records import RecordError, read_waveforms
from cahlux.residual import level_densities

# COUNTS
# 384 counted cycles keep the bit-count full scale within 0.69% near the target, under half the
# smallest trim step (0.85%). It is also three decimator words.
COUNT = 384
BENCH_CYCLES = 40  # the trim bench's counted cycles a level
WORD = 128
METHODS = ("counted", "residual")
COLUMNS = ["out", "bs", "trim3", "trim2", "trim1", "trim0"]


def full_scale(currents, densities, code):
    """Full scale in uA from the densities of two levels."""
    rise = densities[1] - densities[0]
    if not rise > 0:
        raise RecordError(f"ones-density does not rise with current at code {code:04b}")
    return 1e6 * (currents[1] - currents[0]) / rise


def measure_record(record, code, count=COUNT):
    """Full scales of one two-level record: bit counts, the bench's 40 residual cycles, every residual cycle."""
    if count < BENCH_CYCLES:
        raise ValueError(f"{count} counted cycles is fewer than the trim bench's {BENCH_CYCLES}")
    levels = trim.densities(record, code, count)
    time, waves = read_waveforms(record, COLUMNS)
    packet = trim.BASE_FF + trim.STEP_FF * trim.weight(code)
    step = float(os.environ.get("SIGNOFF_VREF", "1.0")) * packet / trim.CINT_FF

    # first 40 counted cycles of each level
    bench = []
    for index, level in enumerate(levels):
        plan = trim.schedule(BENCH_CYCLES, [level["current"]])
        plan["first_edge"] = [trim.FIRST_EDGE + index * (trim.SETTLE_CYCLES + count) * trim.PERIOD]
        plan["step_v"] = [step]
        bench.append(level_densities(time, waves["out"], waves["bs"], plan)[0])

    currents = [level["current"] for level in levels]
    return {
        "code": code,
        "ones": [level["ones"] for level in levels],
        "overloaded": any(level["ones"] in (0, count) for level in levels),
        "counted": full_scale(currents, [level["ones"] / count for level in levels], code),
        "residual": full_scale(currents, [level["density"] for level in bench], code),
        "reference": full_scale(currents, [level["density"] for level in levels], code),
    }


def run_code(folder, code, count=COUNT):
    name = f"code{code:04b}"
    trim.run_deck(folder, name, trim.deck(code, count, trim.LEVELS, name))
    return measure_record(folder / f"{name}.dat", code, count)


# SEARCH

def search(measure):
    """The trim bench's search made by each method on its own figures, every code run once."""
    results = {}

    def measured(code):
        if code not in results:
            results[code] = measure(code)
            report(results[code])
        return results[code]

    candidates, picks = {}, {}
    for method in METHODS:
        picks[method], found = trim.search(lambda code: {"full_scale_ua": measured(code)[method]})
        candidates[method] = list(found)
    picks["reference"] = trim.closest({code: result["reference"] for code, result in results.items()})
    return results, candidates, picks


def report(result):
    low, high = result["ones"]
    print(f"code {result['code']:04b} (weight {trim.weight(result['code']):2d}): ones {low} and {high}, "
          f"counted {result['counted']:.4f} uA, residual over {BENCH_CYCLES} {result['residual']:.4f} uA, "
          f"residual over all {result['reference']:.4f} uA{', overloaded' if result['overloaded'] else ''}",
          flush=True)


# IDEAL LOOP

def ideal_bits(full_scales, starts, cycles, levels=trim.LEVELS):
    """Decisions of an ideal loop, one row a full scale and start state, in packet steps about the threshold."""
    state = np.array(starts, dtype=float)
    bits = []
    for current in levels:
        density = current / np.asarray(full_scales, dtype=float)
        for _ in range(cycles):
            bit = state > 0
            bits.append(bit)
            state = state + density - bit
    return np.array(bits, dtype=int).T


def word_sums(bits, first, words):
    """Sum of consecutive sinc-squared words from the first whose window starts at or after clock first."""
    integral = np.cumsum(np.cumsum(bits, axis=1), axis=1)
    boundary = -(-first // WORD) + 2  # first word boundary with two word periods of bits behind it
    ends = [WORD * m - 1 for m in (boundary - 2, boundary - 1, boundary + words - 2, boundary + words - 1)]
    if ends[0] < 0 or ends[-1] >= bits.shape[1]:
        raise ValueError("the words do not fit in the record")
    older, old, new, newer = (integral[:, end] for end in ends)
    return (newer - new) - (old - older)


def ideal_errors(count, full_scales, starts, settle=trim.SETTLE_CYCLES):
    """Worst error of the full scale, in % of itself, from bit counts and from word sums."""
    words = count // WORD
    cycles = settle + WORD * (words + 3)
    bits = ideal_bits(full_scales, starts, cycles)
    span = trim.LEVELS[1] - trim.LEVELS[0]

    counted = [bits[:, level * cycles + settle:level * cycles + settle + count].sum(axis=1) / count
               for level in range(2)]
    errors = {"counted": np.max(np.abs(span / (counted[1] - counted[0]) / full_scales - 1)) * 100}
    if words:
        read = [word_sums(bits, level * cycles + settle, words) / (words * WORD * WORD) for level in range(2)]
        errors["words"] = np.max(np.abs(span / (read[1] - read[0]) / full_scales - 1)) * 100
    return errors


def ideal_table(counts=(128, 256, 320, 384, 512), samples=2000, seed=1):
    rng = np.random.default_rng(seed)
    full_scales = rng.uniform(5.1e-6, 5.5e-6, samples)
    starts = rng.uniform(-1.0, 0.5, samples)
    for count in counts:
        errors = ideal_errors(count, full_scales, starts)
        bound = 200 * trim.TARGET_UA / (count * 1e6 * (trim.LEVELS[1] - trim.LEVELS[0]))
        words = f", {count // WORD} words {errors['words']:.3f}%" if "words" in errors else ""
        print(f"count {count}: bit counts {errors['counted']:.3f}%{words}, bound {bound:.3f}%")


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cahlux.trimcount")
    parser.add_argument("--count", type=int, default=COUNT, help="counted cycles a level")
    parser.add_argument("--ideal", action="store_true", help="errors of the ideal loop against the count")
    parser.add_argument("--reuse", action="store_true", help="measure the records of an earlier run again")
    options = parser.parse_args(argv)
    if options.ideal:
        ideal_table()
        return 0

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    def measure(code):
        if options.reuse:
            return measure_record(folder / f"code{code:04b}.dat", code, options.count)
        return run_code(folder, code, options.count)

    try:
        results, candidates, picks = search(measure)
    except (RecordError, ValueError, KeyError) as error:
        print(f"trimcount: {error}", file=sys.stderr)
        return 1

    for method in METHODS:
        print(f"{method} candidates: {' '.join(f'{code:04b}' for code in candidates[method])}, "
              f"pick {picks[method]:04b}")
    print(f"reference pick {picks['reference']:04b}")
    for method in METHODS + ("reference",):
        print(f"{method}_code = {picks[method]}")
        print(f"{method}_full_scale_ua = {results[picks[method]][method]:.4f}")
    print(f"codes_agree = {int(picks['counted'] == picks['residual'])}")

    # A level at a rail is outside the loop's range, where the residual reference is wrong too.
    inside = [result for result in results.values() if not result["overloaded"]]
    if not inside:
        print("trimcount: every code overloads a level", file=sys.stderr)
        return 1
    for method in METHODS:
        worst = max(abs(result[method] / result["reference"] - 1) for result in inside)
        print(f"{method}_worst_error_pct = {100 * worst:.3f}")
    print(f"overloaded_codes = {len(results) - len(inside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
