import numpy as np
import pytest

from cahlux import trim
from cahlux.records import RecordError
from synthetic import modulator_record

LEVELS = list(trim.LEVELS)
COUNT = trim.SEARCH_CYCLES


def write_trim_record(path, full_scale, code_inputs, rows=None):
    time, out, bits = modulator_record(LEVELS, full_scale=full_scale, count=COUNT)
    inputs = [1.8 * ((code_inputs >> bit) & 1) * np.ones_like(time) for bit in (3, 2, 1, 0)]
    table = np.column_stack([time, out, bits] + inputs)[:rows]
    with open(path, "w") as handle:
        handle.write(" time out bs trim3 trim2 trim1 trim0\n")
        for row in table:
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path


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


@pytest.mark.parametrize("offset", [+0.02, -0.02])
def test_search_picks_the_code_closest_to_the_target(offset):
    # full scale linear in the weight, with one weight 0.02 uA from the target on either side
    def measure(code):
        return {"code": code, "full_scale_ua": trim.TARGET_UA + offset + 0.12 * (trim.weight(code) - 7)}

    code, results = trim.search(measure)
    assert trim.weight(code) == 7
    assert sorted(trim.weight(code) for code in results) == [0, 7, 15]


def test_search_picks_the_closer_of_two_neighbours_in_both_orders():
    for below, above in ((0.03, 0.09), (0.09, 0.03)):
        table = {6: trim.TARGET_UA - below, 7: trim.TARGET_UA + above}

        def measure(code):
            weight = trim.weight(code)
            value = table.get(weight, trim.TARGET_UA + 0.12 * (weight - 6.5))
            return {"code": code, "full_scale_ua": value}

        expected = 6 if below < above else 7
        assert trim.weight(trim.search(measure)[0]) == expected


def test_search_runs_the_neighbour_only_when_the_prediction_misses():
    # the line between the ends predicts weight 9, but the real curve bends 1.5 steps lower there
    def measure(code):
        weight = trim.weight(code)
        bend = -0.18 if weight == 9 else (-0.10 if weight == 10 else 0.0)
        return {"code": code, "full_scale_ua": trim.TARGET_UA + 0.12 * (weight - 9) + bend}

    code, results = trim.search(measure)
    assert sorted(trim.weight(code) for code in results) == [0, 9, 10, 15]
    assert trim.weight(code) == 10


def test_search_fails_when_the_full_scale_does_not_rise():
    def measure(code):
        return {"code": code, "full_scale_ua": 6.0 - 0.1 * trim.weight(code)}

    with pytest.raises(RecordError, match="does not rise"):
        trim.search(measure)


def test_photocurrent_steps_once_and_rises_in_time():
    points = [float(value) for value in trim.photocurrent(COUNT)[4:-1].split()]
    times, currents = points[0::2], points[1::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert currents == [LEVELS[0], LEVELS[0], LEVELS[1], LEVELS[1]]
