import pytest

import synthetic
from cahlux import transfer, trim
from cahlux.records import RecordError
from synthetic import garble, modulator_record


def fake_runs(full_scale, spoil=None):
    """run_levels writing the ideal loop's record of each part, as trim.deck's runs would."""
    calls = []

    def run_levels(folder, code, count, levels, name, settle):
        calls.append((code, count, tuple(levels), settle))
        time, out, bits = modulator_record(list(levels), full_scale=full_scale, settle=settle, count=count)
        record = synthetic.write_trim_record(folder / f"{name}.dat", time, out, bits, code)
        if spoil:
            spoil(record)
        return record

    return run_levels, calls


def test_three_runs_give_the_five_levels_in_order(tmp_path):
    run_levels, calls = fake_runs(6.0e-6)
    levels, fit = transfer.measure(tmp_path, run_levels)
    assert sorted(call[2] for call in calls) == [(0.5e-6, 1.5e-6), (2.5e-6, 3.5e-6), (4.5e-6,)]
    assert all(call[0] == 0 and call[1] == 120 and call[3] == 2 for call in calls)
    assert [level["current"] for level in levels] == list(transfer.LEVELS)
    assert fit["full_scale_ua"] == pytest.approx(6.0, rel=2e-3)
    assert fit["inl_pct"] < 0.05


def test_full_scale_is_not_a_factor_off(tmp_path):
    low = transfer.measure(tmp_path, fake_runs(5.3e-6)[0])[1]["full_scale_ua"]
    high = transfer.measure(tmp_path, fake_runs(10.6e-6)[0])[1]["full_scale_ua"]
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_a_garbled_run_fails(tmp_path):
    with pytest.raises(RecordError):
        transfer.measure(tmp_path, fake_runs(6.0e-6, garble)[0])


def test_main_prints_the_figures_and_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "run_levels", fake_runs(6.0e-6)[0])
    assert transfer.main() == 0
    printed = capsys.readouterr().out
    for name in ("inl_pct", "full_scale_ua", "range_ua", "zero_density", "out_min_v", "out_max_v"):
        assert f"{name} = " in printed

    def failed(folder, code, count, levels, name, settle):
        raise RecordError(f"ngspice failed on {name}")

    monkeypatch.setattr(trim, "run_levels", failed)
    assert transfer.main() == 1
