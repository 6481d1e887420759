import math

import numpy as np
import pytest

from cahlux import model, screen, spectrum
from cahlux.records import RecordError

MODEL = {"FULL_SCALE": 5.3e-6, "PEDESTAL": 0.06e-6, "RATIO": 0.26, "VREF": 1.0, "SETTLING_ERROR": 1e-6,
         "LEAK": 7e-5, "THRESHOLD": 0.75, "OFFSET": 3e-4}
TONE = (model.COUNT, model.SETTLE, model.DC, model.AMPLITUDE, model.FREQUENCY)
BAND = model.COUNT // (2 * model.OSR)


def test_parameters_are_seen_with_the_ten_digits_that_icarus_gets():
    assert screen.as_passed(5.2525000000049e-6) == 5.2525e-6
    assert screen.as_passed(math.pi) == 3.141592654


@pytest.mark.parametrize("full_scale, phase", [(5.2525e-6, 2.5525440310417071), (5.38e-6, 0.0)])
def test_screen_gives_the_decisions_of_the_model_in_icarus(tmp_path, full_scale, phase):
    icarus = model.simulate(tmp_path, "point", dict(MODEL, FULL_SCALE=full_scale, DC=model.DC,
                                                    AMPLITUDE=model.AMPLITUDE, FREQUENCY=model.FREQUENCY,
                                                    PHASE=phase), model.COUNT, model.SETTLE)
    assert np.array_equal(screen.point(MODEL, full_scale, phase, *TONE), icarus)


def test_grid_holds_every_point_with_the_sndr_of_its_decisions():
    full_scales, phases = [5.25e-6, 5.35e-6], [0.0, math.pi]
    rows = screen.grid(MODEL, full_scales, phases, *TONE, BAND)
    assert sorted((row["full_scale"], row["phase"]) for row in rows) == [
        (fs, phase) for fs in full_scales for phase in phases]
    signal_bin = spectrum.coherent_bin(model.FREQUENCY, model.RATE, model.COUNT)
    for row in rows:
        bits = screen.point(MODEL, row["full_scale"], row["phase"], *TONE)
        assert row["sndr_db"] == spectrum.sndr(bits, signal_bin, BAND)["sndr_db"]


def test_twice_the_full_scale_halves_the_ones():
    currents = np.full((4096, 2), 2.5e-6)
    bits = screen.bitstreams(MODEL, [5.0e-6, 10.0e-6], currents, 512)
    low, high = bits.mean(axis=0)
    assert low == pytest.approx((2.5e-6 + 0.06e-6) / 5.0e-6, abs=2e-3)
    assert high == pytest.approx((2.5e-6 + 0.06e-6) / 10.0e-6, abs=2e-3)


def test_window_covers_the_trimmed_rows_with_its_grid():
    full_scales, phases = model.window_points()
    assert full_scales[0] == pytest.approx(5.22e-6) and full_scales[-1] == pytest.approx(5.38e-6)
    assert len(full_scales) == 129 and np.diff(full_scales) == pytest.approx(1.25e-9)
    assert len(phases) == 64 and phases[1] == pytest.approx(2 * math.pi / 64)


def test_lowest_comes_from_icarus_at_the_lowest_screened_points(tmp_path):
    rows, tones = model.confirmed_lowest(tmp_path, MODEL, [5.25e-6, 5.30e-6, 5.35e-6], [0.0, math.pi], confirmed=2)
    lowest = sorted(row["sndr_db"] for row in rows)[:2]
    assert [tone["sndr_db"] for tone in tones] == lowest


def test_a_screen_that_differs_from_icarus_fails(tmp_path, monkeypatch):
    point = screen.point

    def flipped(*args):
        bits = point(*args).copy()
        bits[1000] ^= 1
        return bits

    monkeypatch.setattr(screen, "point", flipped)
    with pytest.raises(RecordError, match="differ in 1 decisions"):
        model.confirmed_lowest(tmp_path, MODEL, [5.3e-6], [0.0], confirmed=1)
