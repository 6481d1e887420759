import numpy as np
import pytest

import synthetic
from cahlux import trim, trimcount
from cahlux.records import RecordError
from synthetic import garble, modulator_record

COUNT = trimcount.COUNT
SPAN = trim.SETTLE_CYCLES + COUNT


def two_levels(path, full_scale, levels=trim.LEVELS, **kwargs):
    time, out, bits = modulator_record(list(levels), full_scale=full_scale, count=COUNT)
    return synthetic.write_trim_record(path, time, out, bits, **kwargs)


# MEASUREMENT

def test_known_full_scale_by_every_method(tmp_path):
    result = trimcount.measure_record(two_levels(tmp_path / "run.dat", 5.3e-6), 0)
    low, high = result["ones"]
    assert abs(low - COUNT * 0.5 / 5.3) < 1
    assert abs(high - COUNT * 4.5 / 5.3) < 1
    assert result["counted"] == pytest.approx(4.0 * COUNT / (high - low), rel=1e-9)
    assert result["counted"] == pytest.approx(5.30, rel=0.0069)
    assert result["residual"] == pytest.approx(5.30, rel=2e-3)
    assert result["reference"] == pytest.approx(5.30, rel=5e-4)


def test_counts_tell_two_full_scales_apart(tmp_path):
    low = trimcount.measure_record(two_levels(tmp_path / "low.dat", 5.3e-6), 0)
    high = trimcount.measure_record(two_levels(tmp_path / "high.dat", 6.0e-6), 0)
    assert high["counted"] - low["counted"] == pytest.approx(0.70, abs=0.08)
    assert high["residual"] - low["residual"] == pytest.approx(0.70, abs=0.02)


def test_bench_method_reads_the_first_40_cycles_of_each_level(tmp_path):
    # levels in two halves (0.5 then 1.5 uA, 4.5 then 3.5 uA), the first holding the bench's 40 cycles
    half = SPAN // 2
    levels = [0.5e-6, 1.5e-6, 4.5e-6, 3.5e-6]
    time, out, bits = modulator_record(levels, full_scale=5.3e-6, settle=0, count=half)
    result = trimcount.measure_record(synthetic.write_trim_record(tmp_path / "run.dat", time, out, bits), 0)
    first = half - trim.SETTLE_CYCLES
    rise = (first * 4.0 + (COUNT - first) * 2.0) / COUNT
    assert result["residual"] == pytest.approx(5.30, rel=3e-3)
    assert result["reference"] == pytest.approx(4.0 * 5.30 / rise, rel=1e-3)
    assert result["counted"] == pytest.approx(4.0 * 5.30 / rise, rel=0.015)


def test_a_level_at_the_rail_is_flagged(tmp_path):
    assert trimcount.measure_record(two_levels(tmp_path / "over.dat", 4.3e-6), 0)["overloaded"]
    assert not trimcount.measure_record(two_levels(tmp_path / "inside.dat", 4.8e-6), 0)["overloaded"]


def test_swapped_levels_fail(tmp_path):
    record = two_levels(tmp_path / "run.dat", 5.3e-6, levels=trim.LEVELS[::-1])
    with pytest.raises(RecordError, match="does not rise"):
        trimcount.measure_record(record, 0)


def test_a_run_at_another_code_fails(tmp_path):
    record = two_levels(tmp_path / "run.dat", 5.3e-6, code=0b1000)
    with pytest.raises(RecordError, match="saw trim inputs 1000"):
        trimcount.measure_record(record, 0b0000)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        trimcount.measure_record(tmp_path / "none.dat", 0)


def test_garbled_record_fails(tmp_path):
    record = two_levels(tmp_path / "run.dat", 5.3e-6)
    garble(record)
    with pytest.raises(RecordError):
        trimcount.measure_record(record, 0)


def test_truncated_record_fails(tmp_path):
    record = two_levels(tmp_path / "run.dat", 5.3e-6, rows=20000)
    with pytest.raises(RecordError):
        trimcount.measure_record(record, 0)


def test_fewer_cycles_than_the_bench_fail(tmp_path):
    with pytest.raises(ValueError):
        trimcount.measure_record(two_levels(tmp_path / "run.dat", 5.3e-6), 0, count=20)


# SEARCH

@pytest.mark.parametrize("below, above, expected", [(0.03, 0.05, 6), (0.05, 0.03, 7)])
def test_pick_takes_the_closer_code_in_both_orders(below, above, expected):
    full_scales = {trim.code_of(6): trim.TARGET_UA - below, trim.code_of(7): trim.TARGET_UA + above}
    assert trim.weight(trim.closest(full_scales)) == expected
    assert trim.weight(trim.closest(dict(reversed(full_scales.items())))) == expected


def test_pick_from_nothing_fails():
    with pytest.raises(RecordError):
        trim.closest({})


def weights_curve(code, at_7=trim.TARGET_UA + 0.03):
    """Full scale that follows the capacitor weights, weight 7 the code nearest the target."""
    return at_7 * (trim.BASE_FF + trim.weight(code) * trim.STEP_FF) / (trim.BASE_FF + 7 * trim.STEP_FF)


@pytest.mark.parametrize("at_7, shift, weight, searched",
                         [(trim.TARGET_UA + 0.03, +0.09, 6, [6, 7, 15]), (trim.TARGET_UA - 0.03, -0.09, 8, [7, 8, 15])])
def test_each_method_picks_from_its_own_search(at_7, shift, weight, searched):
    # the counts read weight 7 off by 0.09 uA, which sends their search to its neighbour
    def measure(code):
        residual = weights_curve(code, at_7)
        counted = residual + (shift if trim.weight(code) == 7 else 0.0)
        return {"code": code, "ones": [0, 0], "overloaded": False,
                "counted": counted, "residual": residual, "reference": residual}

    calls = []
    results, candidates, picks = trimcount.search(lambda code: calls.append(code) or measure(code))
    assert sorted(calls) == sorted(set(candidates["counted"]) | set(candidates["residual"]))
    assert len(calls) == len(set(calls))
    assert sorted(trim.weight(code) for code in candidates["residual"]) == [7, 15]
    assert sorted(trim.weight(code) for code in candidates["counted"]) == searched
    assert trim.weight(picks["residual"]) == 7
    assert trim.weight(picks["counted"]) == weight


# ENTRY

@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "cells.spice").write_text(".subckt bias avdd vss ibias vbp vbpc vbn vbnc vth\n.ends\n")
    return tmp_path


def test_a_whole_search_on_synthetic_runs(bench, monkeypatch, capsys):
    def run_deck(folder, name, text):
        code = int(name[4:], 2)
        step = (trim.BASE_FF + trim.STEP_FF * trim.weight(code)) / trim.CINT_FF
        monkeypatch.setattr(synthetic, "STEP", step)
        full_scale = 5.3e-6 * step / ((trim.BASE_FF + 12 * trim.STEP_FF) / trim.CINT_FF)
        two_levels(folder / f"{name}.dat", full_scale, code=code)
        return ""

    monkeypatch.setattr(trim, "run_deck", run_deck)
    assert trimcount.main([]) == 0
    printed = capsys.readouterr().out
    for method in ("counted", "residual", "reference"):
        assert f"{method}_code = {trim.code_of(12)}\n" in printed
    assert "codes_agree = 1\n" in printed


def test_records_are_measured_again(bench, monkeypatch, capsys):
    def run_deck(folder, name, text):
        code = int(name[4:], 2)
        two_levels(folder / f"{name}.dat", 5.3e-6 * (1 + trim.weight(code) / 100), code=code)
        return ""

    monkeypatch.setattr(trim, "run_deck", run_deck)
    assert trimcount.main([]) == 0
    first = capsys.readouterr().out
    monkeypatch.setattr(trim, "run_deck", None)
    assert trimcount.main(["--reuse"]) == 0
    assert capsys.readouterr().out == first
    (bench / "code0001.dat").unlink()
    assert trimcount.main(["--reuse"]) == 1


def test_a_failed_simulation_fails(bench, monkeypatch):
    def run_deck(folder, name, text):
        raise RecordError(f"ngspice failed on {name}")

    monkeypatch.setattr(trim, "run_deck", run_deck)
    assert trimcount.main([]) == 1


def test_a_garbled_run_fails(bench, monkeypatch):
    def run_deck(folder, name, text):
        garble(two_levels(folder / f"{name}.dat", 5.3e-6, code=int(name[4:], 2)))
        return ""

    monkeypatch.setattr(trim, "run_deck", run_deck)
    assert trimcount.main([]) == 1


# IDEAL LOOP

def test_word_sums_of_known_streams():
    ones = np.ones((1, 1024), dtype=int)
    quarter = np.tile([1, 0, 0, 0], (1, 256))
    assert trimcount.word_sums(ones, 10, 3)[0] == 3 * 16384
    assert trimcount.word_sums(quarter, 10, 3)[0] == 3 * 4096
    with pytest.raises(ValueError):
        trimcount.word_sums(ones, 10, 8)


def test_ideal_count_error_stays_under_its_bound():
    rng = np.random.default_rng(3)
    errors = trimcount.ideal_errors(COUNT, rng.uniform(5.1e-6, 5.5e-6, 300), rng.uniform(-1, 0.5, 300))
    bound = 200 * 5.5 / (COUNT * 4.0)
    assert bound / 3 < errors["counted"] < bound
    assert errors["words"] < bound / 5
