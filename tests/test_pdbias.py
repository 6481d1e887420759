import numpy as np
import pytest

from cahlux import pdbias
from cahlux.records import RecordError
from synthetic import VTH, garble, modulator_record, schedule_text, truncate

PERIOD = 200e-9
GRID = 5e-9
FIRST_EDGE = 10e-9
PEDESTAL = 0.036e-6  # 0.6% of the 6 uA full scale


def write_pd_bias(folder, time, pd, out, bits, supplies, schedule):
    with open(folder / "pd_bias.dat", "w") as handle:
        handle.write(" time            pd              out             bs\n")
        for row in zip(time, pd, out, bits):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    (folder / "pd_bias.supply").write_text("iavdd " + " ".join(f"{x:.6e}" for x in supplies) + "\n")
    (folder / "pd_bias.schedule").write_text(schedule)


def write_bench(folder, pd_ends, supplies, settle=4, count=20, fire_every=(5, 2)):
    """pd sits at pd_ends[level] before every clock edge and kicks to 50 mV mid-cycle.

    Level k fires a packet in every fire_every[k]-th cycle. The integrator output stays flat, so
    the residual charge is zero and the density is the count of ones.
    """
    levels = len(pd_ends)
    cycles = levels * (settle + count) + 1
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD, GRID)
    cycle = np.clip(((time - FIRST_EDGE) // PERIOD).astype(int), 0, cycles - 1)
    level = np.minimum(cycle // (settle + count), levels - 1)
    phase = (time - FIRST_EDGE) % PERIOD
    pd = np.where(np.abs(phase - PERIOD / 2) < 20e-9, 0.05, np.array(pd_ends)[level])
    bits = 1.8 * (cycle % np.array(fire_every)[level] == 0)
    out = np.full_like(time, VTH)
    write_pd_bias(folder, time, pd, out, bits, supplies,
                  schedule_text([k * 1e-6 for k in range(levels)], settle=settle, count=count,
                                first_edge=FIRST_EDGE))


def write_ideal_loop(folder, start):
    currents = [0, 5e-6]
    time, out, bits = modulator_record(currents, extra={0: PEDESTAL}, start=start)
    write_pd_bias(folder, time, np.full_like(time, -0.003), out, bits, (0.2e-3, 0.23e-3),
                  schedule_text(currents))


@pytest.mark.parametrize("pd_ends, supplies", [((-0.003, -0.007), (0.4e-3, 0.5e-3)),
                                               ((-0.007, -0.003), (0.5e-3, 0.4e-3))])
def test_worst_level_in_both_orders(tmp_path, capsys, monkeypatch, pd_ends, supplies):
    write_bench(tmp_path, pd_ends, supplies)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdbias.main(["pdbias", "pd_bias"]) == 0
    printed = capsys.readouterr().out
    assert "deviation_mv = 7.0000" in printed
    assert "iavdd_ma = 0.50000" in printed


def test_sign_of_the_bias_is_kept(tmp_path):
    write_bench(tmp_path, (0.004, -0.002), (0.3e-3, 0.3e-3))
    levels = pdbias.measure(tmp_path, "pd_bias")
    assert levels[0]["pd_mean"] == pytest.approx(0.004)
    assert levels[1]["pd_mean"] == pytest.approx(-0.002)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdbias.main(["pdbias", "pd_bias"]) == 1


def test_truncated_record_fails(tmp_path):
    write_bench(tmp_path, (-0.003, -0.007), (0.4e-3, 0.5e-3))
    truncate(tmp_path / "pd_bias.dat", -300)
    with pytest.raises(RecordError):
        pdbias.measure(tmp_path, "pd_bias")


def test_wrong_columns_fail(tmp_path):
    write_bench(tmp_path, (-0.003, -0.007), (0.4e-3, 0.5e-3))
    record = tmp_path / "pd_bias.dat"
    record.write_text(record.read_text().replace(" pd", " out", 1))
    with pytest.raises(RecordError):
        pdbias.measure(tmp_path, "pd_bias")


def test_supply_current_for_each_level(tmp_path):
    write_bench(tmp_path, (-0.003, -0.007), (0.4e-3, 0.5e-3))
    (tmp_path / "pd_bias.supply").write_text("iavdd 4e-4\n")
    with pytest.raises(RecordError):
        pdbias.measure(tmp_path, "pd_bias")


def test_dark_ones_density_is_the_lowest_level(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, (-0.003, -0.007), (0.4e-3, 0.5e-3), fire_every=(5, 2))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdbias.main(["pdbias", "pd_bias"]) == 0
    assert "dark_ones_pct = 20.0000" in capsys.readouterr().out


def test_parked_loop_reads_zero_ones(tmp_path):
    write_bench(tmp_path, (-0.003, -0.007), (0.4e-3, 0.5e-3), fire_every=(10**6, 2))
    levels = pdbias.measure(tmp_path, "pd_bias")
    # cycle 0 precedes the counted window, so a parked loop counts nothing
    assert levels[0]["ones"] == 0
    assert levels[0]["density"] == 0
    assert levels[1]["density"] == pytest.approx(0.5)


# 0.6% is 0.72 of a packet in 120 cycles. The higher start fires once and leaves a negative
# residual, the lower one never fires and leaves a positive residual.
@pytest.mark.parametrize("start, ones", [(VTH - 0.1, 1), (VTH - 0.25, 0)])
def test_fractional_dark_density_is_read(tmp_path, capsys, monkeypatch, start, ones):
    write_ideal_loop(tmp_path, start)
    levels = pdbias.measure(tmp_path, "pd_bias")
    assert levels[0]["ones"] == ones
    assert 100 * levels[0]["density"] == pytest.approx(0.6, abs=0.02)
    assert levels[1]["density"] == pytest.approx(5 / 6, abs=1e-3)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pdbias.main(["pdbias", "pd_bias"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["dark_ones_pct"]) == pytest.approx(0.6, abs=0.02)
    assert float(printed["deviation_mv"]) == pytest.approx(3.0)


def test_garbled_record_fails(tmp_path):
    write_ideal_loop(tmp_path, VTH - 0.1)
    garble(tmp_path / "pd_bias.dat")
    with pytest.raises(RecordError):
        pdbias.measure(tmp_path, "pd_bias")


def test_schedule_without_packet_step_fails(tmp_path):
    write_ideal_loop(tmp_path, VTH - 0.1)
    schedule = tmp_path / "pd_bias.schedule"
    schedule.write_text("".join(line + "\n" for line in schedule.read_text().splitlines()
                                if not line.startswith("step_v")))
    with pytest.raises(RecordError):
        pdbias.measure(tmp_path, "pd_bias")
