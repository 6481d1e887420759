import pytest

from cahlux import top, trim
from cahlux.records import RecordError
from synthetic import garble
from test_transfer import fake_runs


def test_one_run_a_level_gives_the_full_scale(tmp_path):
    run_levels, calls = fake_runs(6.0e-6)
    low, high, full_scale = top.measure(tmp_path, run_levels)
    assert sorted(call[2] for call in calls) == [(0.5e-6,), (4.5e-6,)]
    assert all(call[0] == 0 and call[1] == 40 and call[3] == 2 for call in calls)
    assert (low["current"], high["current"]) == top.LEVELS
    assert full_scale == pytest.approx(6.0, rel=5e-3)


def test_full_scale_is_not_a_factor_off(tmp_path):
    low = top.measure(tmp_path, fake_runs(5.3e-6)[0])[2]
    high = top.measure(tmp_path, fake_runs(10.6e-6)[0])[2]
    assert high / low == pytest.approx(2.0, rel=1e-2)


def test_a_garbled_run_fails(tmp_path):
    with pytest.raises(RecordError):
        top.measure(tmp_path, fake_runs(6.0e-6, garble)[0])


def test_main_prints_the_figure_and_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "run_levels", fake_runs(6.0e-6)[0])
    assert top.main() == 0
    assert "full_scale_ua = " in capsys.readouterr().out

    def failed(folder, code, count, levels, name, settle):
        raise RecordError(f"ngspice failed on {name}")

    monkeypatch.setattr(trim, "run_levels", failed)
    assert top.main() == 1
