import numpy as np
import pytest

import synthetic
from cahlux import transfer, trim
from cahlux.records import RecordError
from synthetic import garble, modulator_record


def fake_runs(full_scale, spoil=None, leak=0.0, clamp_ohm=2e3, idle_record=True):
    """run_levels writing the ideal loop's record of each part, as trim.deck's runs would.

    leak is the fraction of the idle channels' current that reaches channel 0, and each idle
    photodiode sits at its current times clamp_ohm below ground.
    """
    calls = []

    def run_levels(folder, code, count, levels, name, settle, idle=None, reltol=None):
        calls.append((code, count, tuple(levels), settle, idle, reltol))
        seen = [level + leak * 3 * (idle[n] if idle else 0.0) for n, level in enumerate(levels)]
        time, out, bits = modulator_record(seen, full_scale=full_scale, settle=settle, count=count)
        record = synthetic.write_trim_record(folder / f"{name}.dat", time, out, bits, code)
        if idle and idle_record:
            span = (settle + count) * trim.PERIOD
            current = np.array([idle[min(int((t - trim.FIRST_EDGE) // span), len(idle) - 1)] for t in time])
            voltage = -current * clamp_ohm
            with open(folder / f"{name}_idle.dat", "w") as handle:
                handle.write(" time idle1 idle2 idle3\n")
                for row in np.column_stack([time, voltage, voltage, voltage]):
                    handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
        if spoil:
            spoil(record)
        return record

    return run_levels, calls


def test_three_runs_give_the_five_levels_in_order(tmp_path):
    run_levels, calls = fake_runs(6.0e-6)
    (levels, fit), _ = transfer.measure(tmp_path, run_levels)
    transfer_calls = [call for call in calls if call[4] is None and call[5] is None]
    assert sorted(call[2] for call in transfer_calls) == [(0.5e-6, 1.5e-6), (2.5e-6, 3.5e-6), (4.5e-6,)]
    assert all(call[0] == 0 and call[1] == 120 and call[3] == 2 for call in transfer_calls)
    assert [level["current"] for level in levels] == list(transfer.LEVELS)
    assert fit["full_scale_ua"] == pytest.approx(6.0, rel=2e-3)
    assert fit["inl_pct"] < 0.05


def test_the_crosstalk_run_is_dark_lit_dark_at_mid_scale(tmp_path):
    run_levels, calls = fake_runs(6.0e-6)
    transfer.measure(tmp_path, run_levels)
    assert [call[1:] for call in calls if call[4] is not None] == [(20, (2.5e-6,) * 3, 4, (0.0, 5e-6, 0.0), 1e-4)]


def test_crosstalk_and_idle_clamp(tmp_path):
    # 1e-4 of each idle channel's 5 uA reaches channel 0: 1.5 nA, 0.025% of 6 uA.
    _, coupling = transfer.measure(tmp_path, fake_runs(6.0e-6, leak=1e-4)[0])
    assert coupling["crosstalk_pct"] == pytest.approx(0.025, abs=2e-3)
    assert coupling["idle_mv"] == pytest.approx(10.0, rel=1e-6)
    _, none = transfer.measure(tmp_path, fake_runs(6.0e-6)[0])
    assert none["crosstalk_pct"] < 2e-3


def test_a_missing_idle_record_fails(tmp_path):
    with pytest.raises(RecordError):
        transfer.measure(tmp_path, fake_runs(6.0e-6, idle_record=False)[0])


def test_full_scale_is_not_a_factor_off(tmp_path):
    low = transfer.measure(tmp_path, fake_runs(5.3e-6)[0])[0][1]["full_scale_ua"]
    high = transfer.measure(tmp_path, fake_runs(10.6e-6)[0])[0][1]["full_scale_ua"]
    assert high / low == pytest.approx(2.0, rel=5e-3)


def test_a_garbled_run_fails(tmp_path):
    with pytest.raises(RecordError):
        transfer.measure(tmp_path, fake_runs(6.0e-6, garble)[0])


def test_main_prints_the_figures_and_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "run_levels", fake_runs(6.0e-6)[0])
    assert transfer.main() == 0
    printed = capsys.readouterr().out
    for name in ("inl_pct", "full_scale_ua", "range_ua", "zero_density", "out_min_v", "out_max_v",
                 "crosstalk_pct", "idle_clamp_mv"):
        assert f"{name} = " in printed

    def failed(folder, code, count, levels, name, settle, idle=None, reltol=None):
        raise RecordError(f"ngspice failed on {name}")

    monkeypatch.setattr(trim, "run_levels", failed)
    assert transfer.main() == 1
