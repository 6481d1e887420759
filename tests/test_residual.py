import numpy as np
import pytest

from cahlux import residual
from cahlux.records import RecordError, read_schedule, read_waveforms
from synthetic import garble, modulator_record, truncate, write_record

LEVELS = [0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6]


def measure(folder):
    """Densities and fit of a record and its schedule, as the whole-circuit benches read them."""
    schedule = read_schedule(folder / "modulator_dc.schedule", residual.SCHEDULE_KEYS)
    time, waves = read_waveforms(folder / "modulator_dc.dat", ["out", "bs"])
    levels = residual.level_densities(time, waves["out"], waves["bs"], schedule)
    return levels, residual.fit_transfer([lv["current"] for lv in levels], [lv["density"] for lv in levels])


@pytest.fixture
def ideal(tmp_path):
    time, out, bits = modulator_record(LEVELS, full_scale=6e-6)
    write_record(tmp_path, "modulator_dc", time, out, bits, LEVELS)
    return tmp_path


def test_ideal_loop_gives_its_full_scale(ideal):
    levels, fit = measure(ideal)
    assert fit["full_scale_ua"] == pytest.approx(6.0, rel=2e-3)
    assert fit["range_ua"] == pytest.approx(6.0, rel=2e-3)
    assert fit["inl_pct"] < 0.05
    for level in levels:
        assert level["density"] == pytest.approx(level["current"] / 6e-6, abs=1e-3)


def test_residual_charge_is_counted_with_its_sign(tmp_path):
    # at 6.3 uA full scale no level is a whole number of ones in 120 cycles
    time, out, bits = modulator_record(LEVELS, full_scale=6.3e-6)
    write_record(tmp_path, "modulator_dc", time, out, bits, LEVELS)
    levels, _ = measure(tmp_path)
    fractional = [lv for lv in levels if abs(lv["residual"]) > 0.1]
    assert len(fractional) >= 3
    for lv in fractional:
        assert lv["ones"] + lv["residual"] == pytest.approx(120 * lv["current"] / 6.3e-6, abs=0.02)


def test_other_full_scale_is_not_a_factor_off(tmp_path):
    time, out, bits = modulator_record(LEVELS, full_scale=5.22e-6)
    write_record(tmp_path, "modulator_dc", time, out, bits, LEVELS)
    _, fit = measure(tmp_path)
    assert fit["full_scale_ua"] == pytest.approx(5.22, rel=2e-3)


def test_planted_deviation_is_found(tmp_path):
    time, out, bits = modulator_record(LEVELS, full_scale=6e-6, extra={2: 0.1e-6})
    write_record(tmp_path, "modulator_dc", time, out, bits, LEVELS)
    _, fit = measure(tmp_path)
    # 0.1 uA at the middle level of five: 0.8 of it stays off the best-fit line
    assert fit["worst_level"] == 2
    assert fit["inl_pct"] == pytest.approx(100 * 0.08e-6 / 5e-6, rel=0.05)


@pytest.mark.parametrize("deviations, worst", [([0, 0.01, 0, -0.02, 0], 3), ([0, -0.02, 0, 0.01, 0], 1)])
def test_worst_deviation_in_both_orders(deviations, worst):
    currents = np.array(LEVELS)
    densities = currents / 6e-6 + np.array(deviations)
    fit = residual.fit_transfer(currents, densities)
    assert fit["worst_level"] == worst


def test_falling_density_is_refused():
    with pytest.raises(ValueError):
        residual.fit_transfer(LEVELS, [0.9, 0.7, 0.5, 0.3, 0.1])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such"):
        measure(tmp_path)


def test_truncated_record_fails(ideal):
    record = ideal / "modulator_dc.dat"
    truncate(record, len(record.read_text().splitlines()) // 2)
    with pytest.raises(RecordError):
        measure(ideal)


def test_garbled_record_fails(ideal):
    garble(ideal / "modulator_dc.dat")
    with pytest.raises(RecordError):
        measure(ideal)


def test_schedule_without_levels_fails(ideal):
    schedule = ideal / "modulator_dc.schedule"
    schedule.write_text("\n".join(l for l in schedule.read_text().splitlines() if not l.startswith("levels")))
    with pytest.raises(RecordError):
        measure(ideal)


def test_report_prints_the_figures(ideal, capsys):
    residual.report(measure(ideal))
    printed = capsys.readouterr().out
    for name in ("inl_pct", "full_scale_ua", "range_ua", "out_min_v", "out_max_v"):
        assert f"{name} = " in printed
    assert printed.count("level ") == len(LEVELS)


# FITTED PACKET STEP

def test_fitted_density_does_not_rest_on_the_nominal_step(ideal):
    schedule = read_schedule(ideal / "modulator_dc.schedule", residual.SCHEDULE_KEYS)
    time, waves = read_waveforms(ideal / "modulator_dc.dat", ["out", "bs"])
    wrong = dict(schedule, step_v=[schedule["step_v"][0] * 1.05])
    for level, current in enumerate(LEVELS):
        exact = current / 6e-6
        assert residual.fitted_density(time, waves["out"], waves["bs"], wrong, level) == pytest.approx(exact, abs=1e-6)


def test_fitted_density_needs_both_decisions(tmp_path):
    time, out, bits = modulator_record([0.0], full_scale=6e-6)
    write_record(tmp_path, "modulator_dc", time, out, bits, [0.0])
    schedule = read_schedule(tmp_path / "modulator_dc.schedule", residual.SCHEDULE_KEYS)
    time, waves = read_waveforms(tmp_path / "modulator_dc.dat", ["out", "bs"])
    with pytest.raises(RecordError):
        residual.fitted_density(time, waves["out"], waves["bs"], schedule, 0)
