import tomllib
from pathlib import Path

import numpy as np
import pytest

from cahlux.spectrum import coherent_bin, sndr
from synthetic import ideal_modulator

PAPER = tomllib.loads((Path(__file__).parent / "fixtures" / "column_level_modulation.toml").read_text())
CONDITIONS = PAPER["conditions"]
LEVEL_DB = PAPER["time_response"]["level_db"]
PHASES = 32


def linear_model_db(amplitude):
    # equation (11), the paper's linear model
    step = PAPER["linear_model"]["step_v"]
    return 10 * np.log10(18 * CONDITIONS["osr"] ** 3 * amplitude ** 2 / (np.pi ** 2 * step ** 2))


@pytest.fixture(scope="module")
def phase_mean():
    # The 125 Hz tone is exactly 256 samples a period, so the ideal loop locks to a pattern set
    # by the tone's phase, and single phases give 44 to 67 dB. The paper gives no phase, so the
    # signal and noise powers are averaged over 32 phases, which is what its linear model predicts.
    count = CONDITIONS["samples"]
    signal_bin = coherent_bin(CONDITIONS["tone_hz"], CONDITIONS["sampling_hz"], count)
    band = count // (2 * CONDITIONS["osr"])
    amplitude = 0.5 * 10 ** (LEVEL_DB / 20)
    results = []
    for phase in 2 * np.pi * np.arange(PHASES) / PHASES:
        density = 0.5 + amplitude * np.sin(2 * np.pi * signal_bin * np.arange(count) / count + phase)
        results.append(sndr(ideal_modulator(density.tolist()), signal_bin, band))
    return {
        "sndr_db": 10 * np.log10(sum(r["signal_power"] for r in results) / sum(r["noise_power"] for r in results)),
        "amplitude": np.mean([r["amplitude"] for r in results]),
    }


# PAPER'S CONDITIONS

def test_conditions_agree_with_each_other():
    count = CONDITIONS["samples"]
    assert coherent_bin(CONDITIONS["tone_hz"], CONDITIONS["sampling_hz"], count) == CONDITIONS["tone_periods"]
    assert CONDITIONS["sampling_hz"] / (2 * CONDITIONS["osr"]) == CONDITIONS["band_hz"]
    assert linear_model_db(CONDITIONS["full_scale_v"]) == pytest.approx(PAPER["linear_model"]["sqnr_db"], abs=0.01)
    assert PAPER["time_response"]["sqnr_db"] - PAPER["behavioural"]["below_ideal_db"] == pytest.approx(
        PAPER["behavioural"]["snr_db"], abs=0.05)


# IDEAL LOOP AGAINST THE PAPER

def test_ideal_loop_meets_the_linear_model(phase_mean):
    # A first-order 1-bit loop's error is tonal and follows its input, so the white-noise model
    # holds only to a few dB. We take the same 3 dB window as for the OSR 128 record.
    expected = linear_model_db(CONDITIONS["full_scale_v"] * 10 ** (LEVEL_DB / 20))
    assert phase_mean["sndr_db"] == pytest.approx(expected, abs=3.0)
    assert phase_mean["amplitude"] == pytest.approx(0.5 * 10 ** (LEVEL_DB / 20), rel=1e-3)


def test_ideal_loop_beats_the_behavioural_model(phase_mean):
    # The phase mean is 48.4 dB, so this holds by 0.4 dB only.
    assert phase_mean["sndr_db"] >= PAPER["behavioural"]["snr_db"]


@pytest.mark.xfail(strict=True, reason="the ideal loop averages 48.4 dB over tone phases, 3.8 dB under the "
                                       "paper's time response, whose tone phase and start state are not given")
def test_ideal_loop_meets_the_time_response(phase_mean):
    assert phase_mean["sndr_db"] == pytest.approx(PAPER["time_response"]["sqnr_db"], abs=3.0)
