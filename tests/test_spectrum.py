import tomllib
from pathlib import Path

import numpy as np
import pytest

from cahlux.records import RecordError
from cahlux.spectrum import coherent_bin, lowest, read_bitstream, sndr
from cases import make_cases

CASES = Path(__file__).parent / "cases"
CASE_TABLE = tomllib.loads((CASES / "cases.toml").read_text())

COUNT = 2 ** 17
RATE = 5e6
OSR = 128
BAND = COUNT // (2 * OSR)
WIDE = COUNT // 2 - 1
TONE = 26  # 1 kHz at 5 MHz over 2^17 decisions
PHASE = 0.7


def tone(amplitude=1.0, phase=PHASE, signal_bin=TONE, count=COUNT):
    return amplitude * np.cos(2 * np.pi * signal_bin * np.arange(count) / count + phase)


def noise(sigma, seed=1):
    return sigma * np.random.default_rng(seed).standard_normal(COUNT)


def noise_bins(band):
    return band - 1 - 3  # bins 2 to band, less the tone and its two neighbours


def sigma_for(snr_db, band):
    # white noise puts 2 sigma^2 / COUNT in every one-sided bin
    return np.sqrt(0.5 / 10 ** (snr_db / 10) * COUNT / (2 * noise_bins(band)))


def scatter_db(band):
    # Hann bins are correlated with their neighbours, which raises the variance of the summed
    # noise by 1 + 2 (4/9 + 1/36) = 1.94 over that of independent bins.
    return 10 / np.log(10) * np.sqrt(1.94 / noise_bins(band))


# TONE IN WHITE NOISE

def test_known_snr_in_a_wide_band():
    result = sndr(tone() + noise(sigma_for(40.0, WIDE)), TONE, WIDE)
    assert scatter_db(WIDE) < 0.025
    assert result["sndr_db"] == pytest.approx(40.0, abs=0.1)
    assert result["signal_power"] == pytest.approx(0.5, rel=1e-3)
    assert result["amplitude"] == pytest.approx(1.0, rel=1e-3)
    assert result["phase"] == pytest.approx(PHASE, abs=1e-3)


def test_known_snr_at_osr_128():
    # four times the scatter of the 508 noise bins, about 1.1 dB, still well short of 3 dB
    result = sndr(tone() + noise(sigma_for(60.0, BAND)), TONE, BAND)
    assert result["noise_bins"] == noise_bins(BAND)
    assert result["sndr_db"] == pytest.approx(60.0, abs=4 * scatter_db(BAND))


def test_double_noise_power_costs_3_db():
    sigma = sigma_for(40.0, WIDE)
    single = sndr(tone() + noise(sigma), TONE, WIDE)
    double = sndr(tone() + np.sqrt(2) * noise(sigma), TONE, WIDE)
    assert single["sndr_db"] - double["sndr_db"] == pytest.approx(3.01, abs=0.1)
    assert double["noise_power"] / single["noise_power"] == pytest.approx(2.0, rel=1e-3)


def test_double_amplitude_gains_6_db():
    sigma = sigma_for(40.0, WIDE)
    single = sndr(tone() + noise(sigma), TONE, WIDE)
    double = sndr(tone(2.0) + noise(sigma), TONE, WIDE)
    assert double["sndr_db"] - single["sndr_db"] == pytest.approx(6.02, abs=0.1)
    assert double["amplitude"] / single["amplitude"] == pytest.approx(2.0, rel=1e-3)


def test_inverted_tone_turns_the_phase_by_pi():
    sigma = sigma_for(40.0, WIDE)
    upright = sndr(tone() + noise(sigma), TONE, WIDE)
    inverted = sndr(-tone() + noise(sigma), TONE, WIDE)
    turn = np.angle(np.exp(1j * (inverted["phase"] - upright["phase"])))
    assert abs(turn) == pytest.approx(np.pi, abs=2e-3)
    assert inverted["amplitude"] == pytest.approx(upright["amplitude"], rel=1e-3)
    assert inverted["sndr_db"] == pytest.approx(40.0, abs=0.1)


# IDEAL FIRST-ORDER MODULATOR

def linear_model_db(level_dbfs):
    return 6.02 + 1.76 - 5.17 + 30 * np.log10(OSR) + level_dbfs


def test_ideal_record_meets_the_linear_model():
    case = CASE_TABLE["ideal_first_order_osr128"]
    result = sndr(read_bitstream(CASES / case["file"], case["decisions"]), case["signal_bin"], case["band_bins"])
    expected = linear_model_db(case["level_dbfs"])
    assert expected == pytest.approx(case["linear_model_db"], abs=0.05)
    assert result["sndr_db"] == pytest.approx(expected, abs=case["window_db"])
    assert result["sndr_db"] == pytest.approx(case["sndr_db"], abs=0.01)
    assert result["amplitude"] == pytest.approx(case["amplitude"], rel=1e-3)


@pytest.mark.parametrize("phase", [0.0, np.pi / 4, np.pi / 2, 3 * np.pi / 4])
def test_ideal_modulator_meets_the_linear_model(phase):
    # The loop is noiseless and undithered, so its in-band error is tonal and the SNDR moves
    # by about 3 dB with the tone's phase.
    result = sndr(make_cases.ideal_record(phase), coherent_bin(1e3, RATE, COUNT), BAND)
    assert result["sndr_db"] == pytest.approx(linear_model_db(-3), abs=3.0)
    assert result["amplitude"] == pytest.approx(0.5 * 10 ** (-3 / 20), rel=1e-3)


def test_cases_match_their_generator():
    generated = make_cases.cases()
    assert sorted(generated) == sorted(case["file"] for case in CASE_TABLE.values())
    for name, text in generated.items():
        assert (CASES / name).read_text() == text, name


# BITSTREAM RECORDS

@pytest.mark.parametrize("name, bits", [
    ("bitstream_uneven_lines", make_cases.uneven_bits()),
    ("bitstream_256", np.tile([0, 1, 1, 0, 1, 0, 0, 1], 32)),
])
def test_record_reads_back(name, bits):
    case = CASE_TABLE[name]
    assert np.array_equal(read_bitstream(CASES / case["file"], case["decisions"]), bits)


@pytest.mark.parametrize("name", ["bitstream_truncated", "bitstream_too_long", "bitstream_x", "bitstream_z",
                                  "bitstream_two", "bitstream_space", "bitstream_empty"])
def test_spoiled_record_fails(name):
    case = CASE_TABLE[name]
    reason = f": {case['decisions']} decisions, expected 256" if "decisions" in case else "unexpected character"
    with pytest.raises(RecordError, match=reason):
        read_bitstream(CASES / case["file"], 256)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_bitstream(tmp_path / "bitstream.txt", 256)


# REFUSED INPUTS

def test_coherent_bin():
    assert coherent_bin(1e3, RATE, COUNT) == 26
    assert coherent_bin(10e3, RATE, COUNT) == 262


@pytest.mark.parametrize("frequency", [10.0, RATE / 2, 3e6, -1e3, float("nan")])
def test_coherent_bin_refuses(frequency):
    with pytest.raises(ValueError):
        coherent_bin(frequency, RATE, COUNT)


@pytest.mark.parametrize("samples, signal_bin, band", [
    (tone(signal_bin=3, count=32), 3, 10),
    (np.where(np.arange(COUNT) == 5, np.nan, tone()), TONE, BAND),
    (tone(signal_bin=2), 2, BAND),
    (tone(signal_bin=BAND), BAND, BAND),
    (tone(signal_bin=600), 600, BAND),
    (tone(), TONE, COUNT // 2),
    (np.full(COUNT, 0.5), TONE, BAND),
    (np.zeros(COUNT), TONE, BAND),
], ids=["short", "nan", "near_dc", "band_edge", "out_of_band", "nyquist", "constant", "zeros"])
def test_sndr_refuses(samples, signal_bin, band):
    with pytest.raises(ValueError):
        sndr(samples, signal_bin, band)


# LOWEST POINT

@pytest.mark.parametrize("values", [(60.1, 63.3), (63.3, 60.1)])
def test_lowest_in_both_orders(values):
    points = [{"sndr_db": value, "phase": k} for k, value in enumerate(values)]
    assert lowest(points)["sndr_db"] == 60.1
    assert lowest(points, key="phase")["phase"] == 0


@pytest.mark.parametrize("points", [[], [{"sndr_db": 60.0}, {"sndr_db": float("nan")}],
                                    [{"sndr_db": float("nan")}, {"sndr_db": 60.0}]])
def test_lowest_refuses(points):
    with pytest.raises(ValueError):
        lowest(points)
