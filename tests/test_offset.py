import numpy as np
import pytest

from cahlux import offset, ramp
from cahlux.records import RecordError
from synthetic import garble, truncate
from test_model import write_ramp

PERIOD = 200e-9
GRID = 5e-9
FIRST_EDGE = 10e-9
CINT = 4e-12
CPED = 12e-15
IDARK = 2.5e-12


def schedule_text(dark=(2, 6), packet=(6, 8), cint=CINT, cped=CPED):
    return "\n".join([
        f"period {PERIOD}",
        f"first_edge {FIRST_EDGE}",
        "sample_lead 5e-9",
        f"dark_decisions {dark[0]} {dark[1]}",
        f"packet_decisions {packet[0]} {packet[1]}",
        f"cint_f {cint}",
        f"cped_f {cped}",
        "vref_v 1",
        f"idark_a {IDARK}",
    ]) + "\n"


def write_bench(folder, rise, step, packet_cycle=6, cycles=8, pd_level=0.002, kick=0.0):
    """The output climbs rise a cycle and drops step in phase 2 of packet_cycle.

    kick is added for 10 ns after every clock edge, where no decision is read.
    """
    time = np.arange(0, FIRST_EDGE + cycles * PERIOD + 10e-9, GRID)
    elapsed = (time - FIRST_EDGE) / PERIOD
    out = 0.6 + rise * elapsed
    packet_start = FIRST_EDGE + (packet_cycle + 0.5) * PERIOD
    out -= step * np.clip((time - packet_start) / 40e-9, 0, 1)
    phase = (time - FIRST_EDGE) % PERIOD
    after_edge = (time >= FIRST_EDGE) & (phase < 10e-9)
    out += kick * after_edge
    pd = np.where(after_edge, 0.05, pd_level)
    with open(folder / "sum_offset.dat", "w") as handle:
        handle.write(" time            out             pd\n")
        for row in zip(time, out, pd):
            handle.write(" ".join(f"{x: .10e}" for x in row) + "\n")
    (folder / "sum_offset.schedule").write_text(schedule_text())


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_known_answer(tmp_path, capsys, monkeypatch):
    write_bench(tmp_path, rise=2.7e-3, step=0.3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset", "sum_offset"]) == 0
    figures = printed_figures(capsys)
    assert figures["dark_ones_pct"] == pytest.approx(0.9, abs=1e-4)
    assert figures["step_v"] == pytest.approx(0.3, abs=1e-5)
    assert figures["dark_rise_mv"] == pytest.approx(2.7, abs=1e-4)
    assert figures["net_dark_na"] == pytest.approx(54.0, abs=1e-3)
    assert figures["pedestal_na"] == pytest.approx(60.0, abs=1e-3)
    assert figures["offset_na"] == pytest.approx(-6.0025, abs=1e-3)
    assert figures["packet_ua"] == pytest.approx(6.0, abs=1e-4)
    assert figures["pd_mv"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("rise, density, current", [(3.3e-3, 0.011, 5.9975e-9), (-1.5e-3, -0.005, -90.0025e-9)])
def test_sign_of_the_offset_is_kept(tmp_path, rise, density, current):
    write_bench(tmp_path, rise=rise, step=0.3)
    result = offset.measure(tmp_path, "sum_offset")
    assert result["density"] == pytest.approx(density, abs=1e-6)
    assert result["offset"] == pytest.approx(current, abs=1e-12)


def test_step_includes_the_dark_rise_of_its_span(tmp_path):
    # a step read as the output's change alone would be 0.306 V, a density of 0.980%
    write_bench(tmp_path, rise=3e-3, step=0.3)
    result = offset.measure(tmp_path, "sum_offset")
    assert result["step"] == pytest.approx(0.3, abs=1e-6)
    assert 100 * result["density"] == pytest.approx(1.0, abs=1e-4)


def test_decisions_are_read_before_the_clock_edge(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3, kick=0.02)
    result = offset.measure(tmp_path, "sum_offset")
    assert result["step"] == pytest.approx(0.3, abs=1e-6)
    assert result["pd_mean"] == pytest.approx(0.002)


def test_packet_read_in_the_wrong_cycle_fails(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3, packet_cycle=7, cycles=9)
    (tmp_path / "sum_offset.schedule").write_text(schedule_text(packet=(3, 5)))
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset", "sum_offset"]) == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    garble(tmp_path / "sum_offset.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset", "sum_offset"]) == 1


def test_truncated_record_fails(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    truncate(tmp_path / "sum_offset.dat", -60)
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


def test_wrong_columns_fail(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    record = tmp_path / "sum_offset.dat"
    record.write_text(record.read_text().replace(" pd", " out", 1))
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


def test_schedule_without_kit_capacitance_fails(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    schedule = tmp_path / "sum_offset.schedule"
    schedule.write_text("".join(line + "\n" for line in schedule.read_text().splitlines()
                                if not line.startswith("cped_f")))
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


@pytest.mark.parametrize("dark, packet", [((6, 2), (6, 8)), ((2, 6), (6, 6)), ((2.5, 6), (6, 8))])
def test_garbled_spans_fail(tmp_path, dark, packet):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    (tmp_path / "sum_offset.schedule").write_text(schedule_text(dark=dark, packet=packet))
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


def test_zero_capacitance_fails(tmp_path):
    write_bench(tmp_path, rise=3e-3, step=0.3)
    (tmp_path / "sum_offset.schedule").write_text(schedule_text(cint=0))
    with pytest.raises(RecordError):
        offset.measure(tmp_path, "sum_offset")


# COMPARATOR RAMP

@pytest.mark.parametrize("trip, printed", [(1.5e-3, 1.5), (-0.7e-3, -0.7)])
def test_ramp_prints_the_trip_offset_in_millivolts(tmp_path, capsys, monkeypatch, trip, printed):
    write_ramp(tmp_path / "comparator_ramp.dat", trip)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert ramp.main(["ramp", "comparator_ramp"]) == 0
    assert printed_figures(capsys)["offset_mv"] == pytest.approx(printed, abs=0.11)


def test_ramp_without_a_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main(["ramp", "comparator_ramp"]) == 1


def test_garbled_ramp_fails(tmp_path, monkeypatch):
    garble(write_ramp(tmp_path / "comparator_ramp.dat", 0.5e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main(["ramp", "comparator_ramp"]) == 1


def test_ramp_without_a_crossing_fails(tmp_path, monkeypatch):
    write_ramp(tmp_path / "comparator_ramp.dat", 4e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main(["ramp", "comparator_ramp"]) == 1
