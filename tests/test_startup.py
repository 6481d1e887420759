import numpy as np
import pytest

from cahlux import startup
from cahlux.records import RecordError
from synthetic import PERIOD, STEP, VTH, modulator_record

RAMP = 10e-6
FIRST_EDGE = 10e-9
PEDESTAL = 0.09e-6  # 4.5 mV a cycle at 6 uA full scale


def write_bench(folder, time, out, bits):
    with open(folder / "power_up.dat", "w") as handle:
        handle.write(" time            out             bs              vth\n")
        for row in zip(time, out, bits, np.full_like(time, VTH)):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    (folder / "power_up.schedule").write_text(
        f"period {PERIOD}\nfirst_edge {FIRST_EDGE}\nramp {RAMP}\nstep_v {STEP}\n"
        "margin_v 0.05\nthreshold 0.9\nsample_lead 5e-9\n")


def record(start, cycles=650):
    return modulator_record([PEDESTAL], settle=0, count=cycles, first_edge=FIRST_EDGE, start=start)


def expected_settle_us(start):
    rise = PEDESTAL * STEP / 6e-6
    first = int(np.floor((VTH - start) / rise)) + 1
    return 1e6 * (FIRST_EDGE + first * PERIOD - 0.9 * RAMP)


def test_empty_integrator_settles_at_its_first_packet(tmp_path):
    write_bench(tmp_path, *record(0.0))
    result = startup.measure(tmp_path, "power_up")
    assert result["settle_us"] == pytest.approx(expected_settle_us(0.0), abs=0.25)
    assert result["ramp_packets"] == 0


def test_higher_start_settles_sooner(tmp_path):
    write_bench(tmp_path, *record(0.4))
    result = startup.measure(tmp_path, "power_up")
    assert result["settle_us"] == pytest.approx(expected_settle_us(0.4), abs=0.25)
    assert result["settle_us"] < expected_settle_us(0.0) - 10


def test_stray_packets_during_ramp_are_counted(tmp_path):
    time, out, bits = record(VTH + 0.05)
    write_bench(tmp_path, time, out, bits)
    result = startup.measure(tmp_path, "power_up")
    assert result["ramp_packets"] >= 1


def test_parked_loop_fails(tmp_path):
    time, out, bits = record(0.0, cycles=120)
    write_bench(tmp_path, time, out, bits)
    with pytest.raises(RecordError):
        startup.measure(tmp_path, "power_up")


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main(["startup", "power_up"]) == 1
