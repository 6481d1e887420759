"""The model's update in NumPy, to find the lowest SNDR over a grid of full scales and tone phases."""

import math

import numpy as np

from cahlux import spectrum

# The model bench passes each parameter to Icarus with ten significant digits, and the
# screen must see the same numbers to give the same decisions.
DIGITS = "{:.10g}"


def as_passed(value):
    return float(DIGITS.format(value))


def tone(count, settle, dc, amplitude, frequency, phase):
    """Photocurrent of each decision, as the testbench computes it with the C library's sine."""
    period_ns = 200.0
    pi = 3.14159265358979323846
    values = np.empty(settle + count)
    for n in range(settle + count):
        t = (n - settle + 0.5) * period_ns * 1e-9
        values[n] = dc + amplitude * math.sin(2.0 * pi * frequency * t + phase)
    return values


def bitstreams(parameters, full_scales, currents, settle):
    """Decisions of one model per column: full_scales and currents (cycles x columns) side by side.

    The update is the model's always block, term for term and in its order.
    """
    p = {key: as_passed(value) for key, value in parameters.items()}
    step = p["RATIO"] * p["VREF"] * (1.0 - p["SETTLING_ERROR"])
    threshold = p["THRESHOLD"] + p["OFFSET"]
    full_scales = np.asarray(full_scales, dtype=float)
    out = np.full(full_scales.shape, p["THRESHOLD"])
    bits = np.empty((currents.shape[0] - settle,) + full_scales.shape, dtype=np.int8)
    for n in range(currents.shape[0]):
        decision = out > threshold
        out = (out
               + step * (currents[n] + p["PEDESTAL"]) / full_scales
               - step * decision
               - p["LEAK"] * (out - p["THRESHOLD"]))
        if n >= settle:
            bits[n - settle] = decision
    return bits


def point(parameters, full_scale, phase, count, settle, dc, amplitude, frequency):
    """Decisions of the model at one full scale and tone phase."""
    currents = tone(count, settle, as_passed(dc), as_passed(amplitude), as_passed(frequency), as_passed(phase))
    return bitstreams(parameters, [as_passed(full_scale)], currents[:, None], settle)[:, 0]


def grid(parameters, full_scales, phases, count, settle, dc, amplitude, frequency, band_bins, chunk=8):
    """SNDR at every full scale and tone phase, as rows of full scale, phase and SNDR.

    The phases run chunk at a time, every full scale of a chunk side by side.
    """
    frequency = as_passed(frequency)
    signal_bin = spectrum.coherent_bin(frequency, 5e6, count)
    full_scales = np.array([as_passed(value) for value in full_scales])
    rows = []
    for first in range(0, len(phases), chunk):
        part = phases[first : first + chunk]
        currents = np.column_stack([tone(count, settle, as_passed(dc), as_passed(amplitude), frequency,
                                         as_passed(phase)) for phase in part])
        bits = bitstreams(parameters, np.tile(full_scales, len(part)), np.repeat(currents, len(full_scales), axis=1),
                          settle)
        for column in range(bits.shape[1]):
            result = spectrum.sndr(bits[:, column], signal_bin, band_bins)
            rows.append({"full_scale": float(full_scales[column % len(full_scales)]),
                         "phase": float(part[column // len(full_scales)]), "sndr_db": result["sndr_db"]})
    return rows
