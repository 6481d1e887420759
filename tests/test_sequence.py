import re
import shutil

import numpy as np
import pytest

from cahlux import sequence, trim
from cahlux.records import RecordError
from synthetic import GRID, garble, ideal_modulator, truncate

VDD = 1.8


def decimator_words(bits):
    """Words of the decimator's integrators and combs, 15 bits wide, one a phase 127."""
    mask = (1 << 15) - 1
    sum1 = sum2 = sum2_last = comb1_last = 0
    words = []
    for phase, bit in enumerate(bits):
        comb1 = (sum2 - sum2_last) & mask
        if phase % sequence.RATIO == sequence.RATIO - 1:
            words.append((comb1 - comb1_last) & mask)
            sum2_last, comb1_last = sum2, comb1
        sum1, sum2 = (sum1 + int(bit)) & mask, (sum2 + sum1) & mask
    return words


def visit_record(path, channel, density, lead=sequence.LEAD, edges=None, switch=True):
    """A visit's record on the 5 ns grid: bs from an ideal loop, read back at each decision
    instant, and ch moving 2 ns after the switch edge."""
    _, _, kept = sequence.visit_edges(lead)
    edges = edges or kept[-1] + 1
    bits = ideal_modulator(np.full(edges, density), start=-0.3)
    time = np.arange(0, sequence.edge_time(edges) + sequence.SAMPLE_DELAY, GRID)
    made = np.clip(((time - sequence.FIRST_EDGE - 5e-9) // sequence.PERIOD).astype(int), -1, edges - 1)
    bs = np.where(made >= 0, VDD * bits[np.maximum(made, 0)], 0.0)
    moved = switch & (time > sequence.edge_time(lead) + sequence.CH_DELAY)
    ch = np.where(moved, channel, sequence.previous(channel))
    table = np.column_stack([time, np.full_like(time, 0.75), bs, VDD * ((ch >> 1) & 1), VDD * (ch & 1)])
    with open(path, "w") as handle:
        handle.write(" time out bs ch1 ch0\n")
        for row in table:
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path, bits


# WORDS

def test_kernel_is_the_triangle_of_full_code():
    weights = sequence.kernel()
    assert len(weights) == 255 and weights.sum() == sequence.FULL_CODE == 16384
    assert weights[0] == weights[-1] == 1 and weights.max() == weights[127] == 128
    assert np.array_equal(weights, weights[::-1])


def test_words_of_known_patterns():
    assert sequence.word(np.ones(255, dtype=int)) == 16384
    assert sequence.word(np.zeros(255, dtype=int)) == 0
    assert sequence.word(np.arange(255) % 2 == 0) == 8192
    assert sequence.word(np.arange(255) < 128) == 128 * 129 // 2
    figures = sequence.word_figures(4096)
    assert figures["fraction"] == 0.25 and figures["pct"] == 25.0


def test_word_matches_the_decimator_integrators_and_combs():
    bits = np.random.default_rng(7).integers(0, 2, 128 * 12)
    words = decimator_words(bits)
    # Alignment aside, every word must be the kernel over 255 consecutive decisions.
    offsets = [start for start in range(128)
               if all(words[n] == sequence.word(bits[start + 128 * (n - 2): start + 128 * (n - 2) + 255])
                      for n in range(2, 10))]
    assert len(offsets) == 1


def test_a_word_of_the_wrong_length_or_an_unknown_decision_fails():
    with pytest.raises(RecordError):
        sequence.word(np.ones(254, dtype=int))
    with pytest.raises(RecordError):
        sequence.word(np.full(255, 2))


# VISITS AND INSTANTS

def test_visit_edges_and_decision_instants():
    switch, slack, kept = sequence.visit_edges(3)
    assert (switch, slack) == (3, 4)
    assert kept[0] == 5 and kept[-1] == 259 and len(kept) == 255
    assert np.allclose(sequence.decision_instants(2), [160e-9, 360e-9])
    with pytest.raises(ValueError):
        sequence.visit_edges(0)


def test_kept_word_skips_the_lead_and_the_slack_decision():
    decisions = np.zeros(260 + 128, dtype=int)
    decisions[:5] = 1
    assert sequence.kept_word(decisions)["word"] == 0
    decisions[5] = 1
    assert sequence.kept_word(decisions)["word"] == 1
    assert sequence.kept_word(decisions, offset=128)["word"] == 0
    with pytest.raises(RecordError):
        sequence.kept_word(decisions, offset=256)


def test_record_gives_back_its_decisions(tmp_path):
    path, bits = visit_record(tmp_path / "visit1.dat", 1, 0.1)
    decisions = sequence.visit_decisions(path, 1)
    assert np.array_equal(decisions, bits)
    assert sequence.kept_word(decisions)["fraction"] == pytest.approx(0.1, abs=2e-3)


def test_garbled_or_truncated_record_fails(tmp_path):
    path, _ = visit_record(tmp_path / "visit2.dat", 2, 0.7)
    garble(path)
    with pytest.raises(RecordError):
        sequence.visit_decisions(path, 2)
    path, _ = visit_record(tmp_path / "visit2.dat", 2, 0.7)
    truncate(path, -60)
    with pytest.raises(RecordError, match="samples reach"):
        sequence.visit_decisions(path, 2)


def test_a_record_without_the_switch_fails(tmp_path):
    path, _ = visit_record(tmp_path / "visit3.dat", 3, 0.3, switch=False)
    with pytest.raises(RecordError, match="ch reads 10 at edge 3"):
        sequence.visit_decisions(path, 3)


def test_a_decision_between_the_rails_fails(tmp_path):
    path, _ = visit_record(tmp_path / "visit0.dat", 0, 0.9)
    lines = path.read_text().splitlines()
    row = 1 + int(round(sequence.decision_instants(100)[-1] / GRID))
    fields = lines[row].split()
    fields[2] = f"{0.9: .8e}"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="edge 99"):
        sequence.visit_decisions(path, 0)


# TRANSISTOR RUNS

def fake_surroundings(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(trim, "surroundings", lambda: ("", "whole_circuit.inc", "xdut.xmod.out", "xdut.sum"))


def test_transistor_words_run_every_visit_with_its_switch(tmp_path, monkeypatch):
    fake_surroundings(monkeypatch, tmp_path)
    decks = {}

    def run_deck(folder, name, text):
        decks[name] = text
        channel = int(name[-1])
        visit_record(folder / f"{name}.dat", channel, (sequence.CURRENTS[channel] + 0.06e-6) / 5.3e-6)
        return ""

    monkeypatch.setattr(trim, "run_deck", run_deck)
    words = sequence.transistor_words(tmp_path / "runs", 8)
    assert sorted(words) == [0, 1, 2, 3]
    for channel, result in words.items():
        assert result["fraction"] == pytest.approx((sequence.CURRENTS[channel] + 0.06e-6) / 5.3e-6, abs=2e-3)
        assert result["cycles"] == pytest.approx(259.8, abs=0.1)
    text = decks["visit1"]
    assert "alterparam ch=0\nalterparam next_ch=1\nalterparam ch_edge=6.115e-07\n" in text
    assert "alterparam code=8\n" in text
    assert re.search(r"^IPD pd 0 5e-06$", text, re.MULTILINE)
    assert re.search(r"^IPD3 pd3 0 1.5e-06$", text, re.MULTILINE)
    assert "tran 5e-09 5.197e-05" in text


def test_a_failed_transistor_run_fails(tmp_path, monkeypatch):
    fake_surroundings(monkeypatch, tmp_path)

    def run_deck(folder, name, text):
        channel = int(name[-1])
        path, _ = visit_record(folder / f"{name}.dat", channel, 0.5)
        if channel == 2:
            truncate(path, 1000)
        return ""

    monkeypatch.setattr(trim, "run_deck", run_deck)
    with pytest.raises(RecordError):
        sequence.transistor_words(tmp_path / "runs", 8)


def test_the_single_channel_top_fails(tmp_path, monkeypatch):
    fake_surroundings(monkeypatch, tmp_path)
    monkeypatch.setattr(trim, "surroundings", lambda: ("", "drawn_top.inc", "xdut.out", "pd"))
    with pytest.raises(RecordError, match="no channel select"):
        sequence.deck(1, 8, "visit1")


# COMPARISON

def test_comparison_sign_and_scale():
    transistors = {channel: sequence.word_figures(8192) for channel in range(4)}
    modelled = dict(transistors)
    modelled[2] = sequence.word_figures(8192 + 164)
    modelled[3] = sequence.word_figures(8192 - 82)
    result = sequence.compare(transistors, modelled, 5.3e-6)
    assert result["difference_pct"][0] == 0.0
    assert result["difference_pct"][2] == pytest.approx(164 / 16384 * 5.3 / 5 * 100)
    assert result["difference_pct"][3] < 0
    assert result["sequence_agreement_pct"] == pytest.approx(result["difference_pct"][2])
    with pytest.raises(ValueError):
        sequence.compare(transistors, {0: modelled[0]}, 5.3e-6)
    with pytest.raises(ValueError):
        sequence.compare(transistors, modelled, float("nan"))


# MODEL

PARAMETERS = {"FULL_SCALE": 5.3e-6, "PEDESTAL": 0.06e-6, "RATIO": 0.26, "VREF": 1.0, "SETTLING_ERROR": 0.0,
              "LEAK": 1e-4, "THRESHOLD": 0.75, "OFFSET": 0.0}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_words_and_switch_error(tmp_path):
    quiet = sequence.model_words(tmp_path / "quiet", PARAMETERS)
    for channel, result in quiet["words"].items():
        assert result["fraction"] == pytest.approx((sequence.CURRENTS[channel] + 0.06e-6) / 5.3e-6, abs=2e-3)
    assert len(quiet["settled_words"]) == sequence.SETTLED_WORDS
    assert abs(quiet["switch_error_pct"]) < 0.05

    # Twenty packets of switch charge leave ones at the start of the kept word, so its
    # first word reads high.
    charged = sequence.model_words(tmp_path / "charged", dict(PARAMETERS, SWITCH_CHARGE=20 * 5.3e-6 * 200e-9))
    assert charged["switch_error_pct"] > 0.5


def test_an_unknown_model_parameter_fails(tmp_path):
    with pytest.raises(ValueError):
        sequence.model_words(tmp_path, dict(PARAMETERS, GAIN=1.0))


# SEVERAL KEPT WORDS

def test_a_visit_of_m_words_ends_m_minus_one_words_later():
    assert sequence.last_edge(3, 8) - sequence.last_edge(3, 1) == 7 * sequence.RATIO


def test_every_kept_word_is_compared():
    words = [sequence.word_figures(8192), sequence.word_figures(8192 + 164)]
    transistors = {channel: {"kept": [sequence.word_figures(8192)] * 2} for channel in range(4)}
    modelled = {channel: {"kept": words} for channel in range(4)}
    result = sequence.compare_kept(transistors, modelled, 5e-6)
    assert result["difference_pct"][0][0] == 0
    assert result["sequence_agreement_pct"] == pytest.approx(164 / 16384 * 100, rel=1e-9)
    modelled[3] = {"kept": words[:1]}
    with pytest.raises(ValueError):
        sequence.compare_kept(transistors, modelled, 5e-6)
