import numpy as np
import pytest

from cahlux import startup
from cahlux.records import RecordError
from synthetic import PERIOD, STEP, VTH, garble, modulator_record, truncate

FIRST_EDGE = 10e-9
PEDESTAL = 0.09e-6  # 4.5 mV a cycle at 6 uA full scale
RISE = PEDESTAL * STEP / 6e-6  # V a cycle
RATE = RISE / PERIOD  # V/s


def write(path, time, out, bits, summing=None):
    summing = np.zeros_like(time) if summing is None else summing
    with open(path, "w") as handle:
        handle.write(" time out bs vth sum\n")
        for row in zip(time, out, bits, np.full_like(time, VTH), summing):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path


def dark_loop(start, cycles):
    return modulator_record([PEDESTAL], settle=0, count=cycles, first_edge=FIRST_EDGE, start=start)


# PROOF RUN

def test_proof_reads_both_packets_and_the_lift(tmp_path):
    record = write(tmp_path / "proof.dat", *dark_loop(VTH - 0.03, 140))
    result = startup.proof(record)
    first = int(np.floor(0.03 / RISE)) + 1
    assert result["first"] == pytest.approx(FIRST_EDGE + first * PERIOD, abs=1e-12)
    assert result["period"] == pytest.approx(PERIOD * round(STEP / RISE), abs=2 * PERIOD)
    assert result["rate"] == pytest.approx(RATE, rel=1e-3)
    assert result["start"] == pytest.approx(VTH - 0.03, abs=1e-6)


def test_proof_with_one_packet_fails(tmp_path):
    record = write(tmp_path / "proof.dat", *dark_loop(VTH - 0.03, 60))
    with pytest.raises(RecordError, match="fewer than two packets"):
        startup.proof(record)


def test_proof_that_fires_at_its_start_fails(tmp_path):
    with pytest.raises(RecordError, match="before its output could reach vth"):
        startup.proof(write(tmp_path / "proof.dat", *dark_loop(VTH + 0.01, 140)))


def test_proof_leaving_the_window_between_packets_fails(tmp_path):
    time, out, bits = dark_loop(VTH - 0.03, 140)
    out = np.where((time > 5e-6) & (time < 6e-6), VTH - STEP - 0.1, out)
    with pytest.raises(RecordError, match="outside the window"):
        startup.proof(write(tmp_path / "proof.dat", time, out, bits))


# FLOOR AND RAMP RUNS

def test_floor_reads_its_level_and_lift(tmp_path):
    result = startup.floor_lift(write(tmp_path / "floor.dat", *dark_loop(0.0, 70)))
    assert result["rate"] == pytest.approx(RATE, rel=1e-3)
    # the output 5 ns before the last edge, 0.025 of a cycle's rise short of it
    last = (result["duration"] - FIRST_EDGE) / PERIOD
    assert result["level"] == pytest.approx((last - 0.025) * RISE, abs=1e-6)


def test_packet_in_the_floor_run_fails(tmp_path):
    with pytest.raises(RecordError, match="packet fires"):
        startup.floor_lift(write(tmp_path / "floor.dat", *dark_loop(VTH - 0.03, 70)))


def test_ramp_counts_strays_and_reads_the_state_after_it(tmp_path):
    time, out, bits = dark_loop(0.0, 101)
    bits = np.where((time > 7e-6) & (time < 7.6e-6), 1.8, bits)
    summing = np.where(time < 9.5e-6, 0.4, 0.05 * np.exp(-(time - 9.5e-6) / 1e-6))
    result = startup.ramp_state(write(tmp_path / "ramp.dat", time, out, bits, summing))
    assert result["ramp_packets"] == 3
    assert result["sum_after_v"] == pytest.approx(0.05 * np.exp(-0.5), rel=0.02)
    assert result["rate"] == pytest.approx(RATE, rel=1e-3)


def test_ramp_with_a_packet_where_the_lift_is_read_fails(tmp_path):
    time, out, bits = dark_loop(0.0, 101)
    bits = np.where(time > 19e-6, 1.8, bits)
    with pytest.raises(RecordError, match="packet fires"):
        startup.ramp_state(write(tmp_path / "ramp.dat", time, out, bits))


# COMPOSED BOUND

def parts(ramp_rate=RATE, floor_rate=RATE, proof_rate=RATE, sum_after=0.05):
    ramp = {"ramp_packets": 0, "sum_after_v": sum_after, "out_after_v": 0.2, "rate": ramp_rate}
    floor = {"duration": 14e-6, "level": 0.25, "rate": floor_rate}
    regulated = {"start": 0.74, "first": 1e-6, "period": 20e-6, "rate": proof_rate, "vth": VTH}
    return ramp, floor, regulated


def test_bound_adds_the_ramp_end_floor_lift_and_first_packet():
    bound = startup.compose(*parts(), floor_sum=1.0)
    lift = (0.74 - 0.25) / RATE
    assert bound["lift_us"] == pytest.approx(1e6 * lift)
    assert bound["settle_us"] == pytest.approx(1 + 14 + 1e6 * lift + 1)


@pytest.mark.parametrize("rates", [(RATE, 1.1 * RATE, 1.2 * RATE), (1.2 * RATE, 1.1 * RATE, RATE)])
def test_bound_lifts_at_the_lowest_rate_in_either_order(rates):
    bound = startup.compose(*parts(*rates), floor_sum=1.0)
    assert bound["lift_us"] == pytest.approx(1e6 * (0.74 - 0.25) / RATE)


@pytest.mark.parametrize("rates", [(RATE, RATE, 2 * RATE), (2 * RATE, RATE, RATE)])
def test_rates_a_factor_of_two_apart_fail(rates):
    with pytest.raises(RecordError, match="disagree"):
        startup.compose(*parts(*rates), floor_sum=1.0)


def test_ramp_leaving_more_charge_than_the_floor_run_fails():
    with pytest.raises(RecordError, match="summing node"):
        startup.compose(*parts(sum_after=1.2), floor_sum=1.0)


# ONE FULL RECORD

def test_full_record_settles_at_its_first_packet(tmp_path):
    result = startup.full_record(write(tmp_path / "full.dat", *dark_loop(0.0, 650)))
    first = int(np.floor(VTH / RISE)) + 1
    assert result["settle_us"] == pytest.approx(1e6 * (FIRST_EDGE + first * PERIOD - startup.SUPPLY_UP), abs=0.25)
    assert result["ramp_packets"] == 0


def test_full_record_that_never_regulates_fails(tmp_path):
    with pytest.raises(RecordError):
        startup.full_record(write(tmp_path / "full.dat", *dark_loop(0.0, 120)))


# DAMAGED RECORDS

def test_garbled_record_fails(tmp_path):
    record = write(tmp_path / "proof.dat", *dark_loop(VTH - 0.03, 140))
    garble(record)
    with pytest.raises(RecordError):
        startup.proof(record)


def test_truncated_record_fails(tmp_path):
    record = truncate(write(tmp_path / "proof.dat", *dark_loop(VTH - 0.03, 140)), 30)
    with pytest.raises(RecordError):
        startup.proof(record)


def test_missing_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(startup.trim, "run_deck", lambda folder, name, text: "")
    monkeypatch.setattr(startup, "ramp_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(startup, "state_deck", lambda *args, **kwargs: "")
    assert startup.main([]) == 1
