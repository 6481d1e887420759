import numpy as np
import pytest

from cahlux.records import RecordError
from cahlux.spectrum import coherent_bin, lowest, read_bitstream, sndr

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


def ideal_modulator(density, start=0.0):
    integrator = start
    bits = np.empty(len(density), dtype=int)
    for n, value in enumerate(density):
        bits[n] = integrator >= 0
        integrator += value - bits[n]
    return bits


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

@pytest.mark.parametrize("phase", [0.0, np.pi / 4, np.pi / 2, 3 * np.pi / 4])
def test_ideal_modulator_meets_the_linear_model(tmp_path, phase):
    # The loop is noiseless and undithered, so its in-band error is tonal and the SNDR moves
    # by about 3 dB with the tone's phase.
    amplitude = 0.5 * 10 ** (-3 / 20)
    time = (np.arange(COUNT) + 0.5) / RATE
    signal_bin = coherent_bin(1e3, RATE, COUNT)
    density = 0.5 + amplitude * np.sin(2 * np.pi * signal_bin * RATE / COUNT * time + phase)
    bits = ideal_modulator(density.tolist())

    record = tmp_path / "bitstream.txt"
    record.write_text("".join(f"{''.join(map(str, line))}\n" for line in bits.reshape(-1, 64)))
    result = sndr(read_bitstream(record, COUNT), signal_bin, BAND)

    expected = 6.02 + 1.76 - 5.17 + 30 * np.log10(OSR) - 3
    assert result["sndr_db"] == pytest.approx(expected, abs=3.0)
    assert result["amplitude"] == pytest.approx(amplitude, rel=1e-3)


# BITSTREAM RECORDS

def test_record_reads_back(tmp_path):
    bits = np.random.default_rng(2).integers(0, 2, 300)
    text = "".join(map(str, bits))
    record = tmp_path / "bitstream.txt"
    record.write_text(f"{text[:7]}\n{text[7:200]}\n\n{text[200:]}")
    assert np.array_equal(read_bitstream(record, 300), bits)


@pytest.mark.parametrize("edit", [
    lambda text: text[:-10],
    lambda text: text + "0110\n",
    lambda text: text[:100] + "x" + text[101:],
    lambda text: text[:100] + "z" + text[101:],
    lambda text: text[:100] + "2" + text[101:],
    lambda text: text[:100] + " " + text[101:],
    lambda text: "",
], ids=["truncated", "too_long", "x", "z", "two", "space", "empty"])
def test_spoiled_record_fails(tmp_path, edit):
    text = "".join("01101001" * 8 + "\n" for _ in range(4))
    record = tmp_path / "bitstream.txt"
    record.write_text(edit(text))
    with pytest.raises(RecordError):
        read_bitstream(record, 256)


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
