import numpy as np
import pytest

from cahlux import trim
from cahlux.records import RecordError
import synthetic
from synthetic import modulator_record

LEVELS = list(trim.LEVELS)
COUNT = trim.SEARCH_CYCLES


def write_trim_record(path, full_scale, code_inputs, rows=None):
    time, out, bits = modulator_record(LEVELS, full_scale=full_scale, count=COUNT)
    return synthetic.write_trim_record(path, time, out, bits, code_inputs, rows)


def test_code_0000_is_the_untrimmed_packet():
    assert trim.weight(0b0000) == 14
    assert trim.weight(0b1110) == 0
    assert trim.weight(0b0001) == 15
    assert (trim.BASE_FF + 14 * trim.STEP_FF) == pytest.approx(1200, abs=1)
    assert trim.BASE_FF / (trim.BASE_FF + 14 * trim.STEP_FF) == pytest.approx(0.76, abs=0.005)


def test_fit_reads_a_known_full_scale(tmp_path):
    record = write_trim_record(tmp_path / "run.dat", 5.3e-6, 0)
    result = trim.fit_code(record, 0, COUNT)
    assert result["full_scale_ua"] == pytest.approx(5.30, rel=2e-3)
    assert result["range_ua"] == pytest.approx(5.30, rel=2e-3)


def test_fit_tells_full_scales_apart(tmp_path):
    low = trim.fit_code(write_trim_record(tmp_path / "low.dat", 5.3e-6, 0), 0, COUNT)
    high = trim.fit_code(write_trim_record(tmp_path / "high.dat", 6.0e-6, 0), 0, COUNT)
    assert high["full_scale_ua"] - low["full_scale_ua"] == pytest.approx(0.70, abs=0.02)


def test_a_run_at_another_code_fails(tmp_path):
    record = write_trim_record(tmp_path / "run.dat", 5.3e-6, 0b0000)
    with pytest.raises(RecordError, match="saw trim inputs 0000"):
        trim.fit_code(record, 0b1001, COUNT)


def test_truncated_record_fails(tmp_path):
    record = write_trim_record(tmp_path / "run.dat", 5.3e-6, 0, rows=2000)
    with pytest.raises(RecordError):
        trim.fit_code(record, 0, COUNT)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        trim.fit_code(tmp_path / "none.dat", 0, COUNT)


def on_the_weights(full_scale_at_7):
    """Full scale that follows the capacitor weights exactly, with a given value at weight 7."""
    scale = full_scale_at_7 / (trim.BASE_FF + 7 * trim.STEP_FF)
    return lambda weight: scale * (trim.BASE_FF + weight * trim.STEP_FF)


@pytest.mark.parametrize("offset", [+0.02, -0.02])
def test_search_takes_a_good_prediction_without_its_neighbour(offset):
    curve = on_the_weights(trim.TARGET_UA + offset)
    code, results = trim.search(lambda code: {"code": code, "full_scale_ua": curve(trim.weight(code))})
    assert trim.weight(code) == 7
    assert sorted(trim.weight(code) for code in results) == [7, 15]


@pytest.mark.parametrize("miss, neighbour", [(+0.07, 6), (-0.07, 8)])
def test_search_runs_the_neighbour_towards_the_target_in_both_directions(miss, neighbour):
    # weight 7 is predicted but reads 0.07 uA off, the neighbour 0.03 uA the other side
    curve = on_the_weights(trim.TARGET_UA)
    table = {7: trim.TARGET_UA + miss, neighbour: trim.TARGET_UA - 0.03 * np.sign(miss)}

    def measure(code):
        weight = trim.weight(code)
        return {"code": code, "full_scale_ua": table.get(weight, curve(weight))}

    code, results = trim.search(measure)
    assert sorted(trim.weight(code) for code in results) == sorted([7, neighbour, 15])
    assert trim.weight(code) == neighbour


def test_weight_step_between_the_codes_furthest_apart():
    results = {trim.code_of(15): {"full_scale_ua": 6.20}, trim.code_of(6): {"full_scale_ua": 5.26},
               trim.code_of(7): {"full_scale_ua": 5.37}}
    assert trim.weight_step(results) == pytest.approx(0.94 / 9)
    alone = {trim.code_of(15): {"full_scale_ua": 6.20}}
    assert trim.weight_step(alone) == pytest.approx(6.20 * trim.STEP_FF / (trim.BASE_FF + 15 * trim.STEP_FF))


def test_search_fails_when_the_full_scale_does_not_rise():
    def measure(code):
        return {"code": code, "full_scale_ua": 6.0 + 0.05 * (15 - trim.weight(code))}

    with pytest.raises(RecordError, match="does not rise"):
        trim.search(measure)


def test_a_level_with_every_decision_a_one_fails(tmp_path):
    # a full scale of 4.0 uA cannot reach 4.5 uA
    record = write_trim_record(tmp_path / "run.dat", 4.0e-6, 0)
    with pytest.raises(RecordError, match="every decision"):
        trim.fit_code(record, 0, COUNT)


def test_photocurrent_steps_once_and_rises_in_time():
    points = [float(value) for value in trim.photocurrent(COUNT)[4:-1].split()]
    times, currents = points[0::2], points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert currents == [LEVELS[0], LEVELS[0], LEVELS[1], LEVELS[1]]


def test_ngspice_slots_hold_back_a_run_past_their_count(tmp_path, monkeypatch):
    import threading

    monkeypatch.setenv("CAHLUX_SLOTS", str(tmp_path))
    monkeypatch.setattr(trim, "SLOTS", 2)
    started = threading.Event()

    def third():
        with trim.ngspice_slot():
            started.set()

    with trim.ngspice_slot() as first, trim.ngspice_slot() as second:
        assert {first, second} == {0, 1}
        waiting = threading.Thread(target=third)
        waiting.start()
        assert not started.wait(1.5)
    assert started.wait(5)
    waiting.join()


# DRAWN TOP

@pytest.fixture
def netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path / "cells.spice"


def test_leaf_netlists_get_the_top_and_the_route_estimates(netlist):
    netlist.write_text(".subckt cahluxbias a b\n.ends\n.subckt comparator avdd vss inp inn clk outp outn\n.ends\n")
    text = trim.deck(0, 40, trim.LEVELS, "leaves")
    assert ".subckt cahlux avdd" in text and ".subckt cahlux4 avdd" in text
    assert "whole_circuit.inc" in text and "drawn_top.inc" not in text
    assert "v(xdut.xmod.out)" in text and "v(xdut.sum)=0" in text


def test_the_drawn_top_gets_neither(netlist):
    netlist.write_text("* flat\n.SUBCKT cahlux avdd dvdd vss clk vref ibias pd bs trim3 trim2 trim1 trim0\n.ends\n")
    text = trim.deck(0, 40, trim.LEVELS, "top")
    assert ".subckt cahlux avdd" not in text
    assert "drawn_top.inc" in text and "whole_circuit.inc" not in text
    assert "v(xdut.out)" in text and "xmod" not in text


def test_the_drawn_four_channel_top_gets_its_own_bench(netlist):
    netlist.write_text("* flat\n.subckt cahlux4 avdd dvdd vss clk vref ibias pd0 pd1 pd2 pd3 ch1 ch0 bs "
                       "trim3 trim2 trim1 trim0\n.ends cahlux4\n")
    text = trim.deck(0, 40, trim.LEVELS, "top4")
    assert ".subckt cahlux avdd" not in text and ".subckt cahlux4 avdd" not in text
    assert "four_channel.inc" in text and "drawn_top.inc" not in text and "whole_circuit.inc" not in text
    assert "v(xdut.xmod_out)" in text and "v(xdut.sum)=0" in text


def test_a_missing_netlist_fails(netlist):
    with pytest.raises(FileNotFoundError):
        trim.deck(0, 40, trim.LEVELS, "none")


def test_a_run_can_take_a_tighter_tolerance(netlist):
    netlist.write_text(".subckt comparator avdd vss inp inn clk outp outn\n.ends\n")
    assert ".options klu\n" in trim.deck(0, 20, trim.LEVELS, "plain")
    assert ".options klu reltol=0.0001\n" in trim.deck(0, 20, trim.LEVELS, "tight", reltol=1e-4)
