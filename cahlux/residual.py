"""Ones-density by residual charge, and the DC transfer fit of the modulator."""

import numpy as np
from scipy import stats

from cahlux.records import RecordError, counted_cycles, decisions, sample

FULL_SCALE_INPUT = 5e-6  # the specification's input range, for % FS
SCHEDULE_KEYS = ("period", "first_edge", "settle_cycles", "count_cycles",
                 "levels", "step_v", "sample_lead", "threshold")


def level_densities(time, out, bitstream, schedule):
    """Residual-charge ones-density of every level, with the output at its decisions."""
    period = schedule["period"][0]
    lead = schedule["sample_lead"][0]
    step = schedule["step_v"][0]
    if step <= 0 or period <= 0:
        raise RecordError("schedule has a non-positive period or packet step")

    results = []
    for level, current in enumerate(schedule["levels"]):
        edges = counted_cycles(schedule, level)
        ones = int(decisions(time, bitstream, edges, schedule).sum())
        before = sample(time, out, edges - lead)
        after = sample(time, out, [edges[-1] + period - lead])[0]
        residual = (after - before[0]) / step
        results.append({
            "current": current,
            "ones": ones,
            "residual": residual,
            "density": (ones + residual) / len(edges),
            "out_min": before.min(),
            "out_max": before.max(),
        })
    return results


def fitted_density(time, out, bitstream, schedule, level):
    """Ones-density of one level from the output's own steps.

    Every counted cycle the output rises by the input charge and falls by one packet step
    after a one. Both are fitted to the cycles of the level, so the density does not rest on
    the nominal packet step as the residual reading does.
    """
    period = schedule["period"][0]
    lead = schedule["sample_lead"][0]
    edges = counted_cycles(schedule, level)
    bits = decisions(time, bitstream, edges, schedule).astype(float)
    rises = np.diff(sample(time, out, np.append(edges, edges[-1] + period) - lead))
    if bits.min() == bits.max():
        raise RecordError(f"level {level} has no {'zero' if bits[0] else 'one'} to fit the packet step to")
    (charge, step), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(bits), -bits]), rises, rcond=None)
    if step <= 0:
        raise RecordError(f"level {level} fits a packet step of {step:.4g} V")
    return charge / step


def fit_transfer(currents, densities):
    """Best-fit line of density against current, and the figures taken from it."""
    currents = np.asarray(currents, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if len(currents) < 3 or len(currents) != len(densities):
        raise ValueError("need at least three levels, one density each")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(densities))):
        raise ValueError("non-finite current or density")
    fit = stats.linregress(currents, densities)
    slope, intercept = fit.slope, fit.intercept
    if slope <= 0:
        raise ValueError("ones-density does not rise with current")

    deviation = (densities - (slope * currents + intercept)) / slope
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "slope": slope,
        "intercept": intercept,
        "deviation": deviation,
        "worst_level": worst,
        "inl_pct": 100 * abs(deviation[worst]) / FULL_SCALE_INPUT,
        "full_scale_ua": 1e6 / slope,
        "range_ua": 1e6 * (1 - intercept) / slope,
        "zero_density": intercept,
    }


def report(result):
    levels, fit = result
    for lv in levels:
        print(f"level {lv['current'] * 1e6:.2f} uA: ones {lv['ones']}, residual {lv['residual']:+.3f}, "
              f"density {lv['density']:.5f}")
    print(f"inl_pct = {fit['inl_pct']:.4f}")
    print(f"full_scale_ua = {fit['full_scale_ua']:.4f}")
    print(f"range_ua = {fit['range_ua']:.4f}")
    print(f"zero_density = {fit['zero_density']:.5f}")
    print(f"out_min_v = {min(lv['out_min'] for lv in levels):.4f}")
    print(f"out_max_v = {max(lv['out_max'] for lv in levels):.4f}")
