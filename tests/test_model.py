import numpy as np
import pytest

from cahlux import model
from cahlux.records import RecordError
from synthetic import truncate

VTH = 0.75


def write_ramp(path, offset, mixed=0, falling_offset=None):
    """Comparator ramp record: q trips where inp - inn crosses offset, with a zone of alternating decisions."""
    falling_offset = offset if falling_offset is None else falling_offset
    edges = model.RAMP_EDGE + 200e-9 * np.arange(2 * model.RAMP_CYCLES)
    time = np.arange(0, edges[-1] + 200e-9, 1e-9)
    ramp = np.where(time < 6e-6, -3e-3 + 6e-3 * time / 6e-6, 3e-3 - 6e-3 * (time - 6e-6) / 6e-6)

    q = np.zeros_like(time)
    state = 0
    for k, edge in enumerate(edges):
        drive = np.interp(edge + 2e-9, time, ramp)
        trip = offset if k < model.RAMP_CYCLES else falling_offset
        state = int(drive > trip)
        if mixed and abs(drive - trip) < mixed * 2e-4 / 2:
            state = k % 2
        q[(time >= edge + 5e-9) & (time < edge + 200e-9)] = 1.8 * state
    with open(path, "w") as handle:
        handle.write(" time inp inn q\n")
        for row in zip(time, VTH + ramp, np.full_like(time, VTH), q):
            handle.write(" ".join(f"{x: .8e}" for x in row) + "\n")
    return path


@pytest.mark.parametrize("offset", [0.3e-3, -0.3e-3, 1.5e-3])
def test_trip_offset_reads_a_known_offset_with_its_sign(tmp_path, offset):
    found = model.trip_offset(write_ramp(tmp_path / "ramp.dat", offset))
    assert found == pytest.approx(offset, abs=0.11e-3)


def test_trip_offset_takes_the_middle_of_mixed_decisions(tmp_path):
    found = model.trip_offset(write_ramp(tmp_path / "ramp.dat", 0.5e-3, mixed=4))
    assert found == pytest.approx(0.5e-3, abs=0.15e-3)


def test_trip_offset_averages_both_ramps(tmp_path):
    found = model.trip_offset(write_ramp(tmp_path / "ramp.dat", 1.0e-3, falling_offset=0.0))
    assert found == pytest.approx(0.5e-3, abs=0.11e-3)


def test_ramp_without_a_crossing_fails(tmp_path):
    with pytest.raises(RecordError):
        model.trip_offset(write_ramp(tmp_path / "ramp.dat", 4e-3))


def test_truncated_ramp_fails(tmp_path):
    path = write_ramp(tmp_path / "ramp.dat", 0.0)
    truncate(path, len(path.read_text().splitlines()) // 2)
    with pytest.raises(RecordError):
        model.trip_offset(path)


def test_figures_need_exactly_one_finite_line_each():
    text = "dc_gain_db = 71.1\nvth_v = 0.7508\n"
    assert model.figures(text, ["dc_gain_db", "vth_v"]) == {"dc_gain_db": 71.1, "vth_v": 0.7508}
    with pytest.raises(RecordError):
        model.figures(text, ["step_v"])
    with pytest.raises(RecordError):
        model.figures(text + "vth_v = 0.7\n", ["vth_v"])
    with pytest.raises(RecordError):
        model.figures("tail_pct = nan\n", ["tail_pct"])
    with pytest.raises((RecordError, ValueError)):
        model.figures("tail_pct = 1e-3x\n", ["tail_pct"])


def test_agreement_is_signed_and_scaled_to_5_ua():
    differences = model.agreement([0.501, 0.2], [0.5, 0.202], 5.3e-6)
    assert differences[0] == pytest.approx(0.1 * 5.3 / 5, rel=1e-6)
    assert differences[1] == pytest.approx(-0.2 * 5.3 / 5, rel=1e-6)


def test_agreement_worst_in_both_orders():
    for modelled, transistors in (([0.10, 0.30], [0.101, 0.305]), ([0.30, 0.10], [0.305, 0.101])):
        worst = np.abs(model.agreement(modelled, transistors, 5e-6)).max()
        assert worst == pytest.approx(0.5, rel=1e-6)


def test_agreement_needs_every_level():
    with pytest.raises(ValueError):
        model.agreement([0.1, 0.2], [0.1], 5e-6)
    with pytest.raises(ValueError):
        model.agreement([0.1, float("nan")], [0.1, 0.2], 5e-6)


MODEL = {"PEDESTAL": 0.06e-6, "RATIO": 0.26, "VREF": 1.0, "SETTLING_ERROR": 0.0, "LEAK": 0.0,
         "THRESHOLD": 0.75, "OFFSET": 0.0, "FULL_SCALE": 5.3e-6}


@pytest.mark.parametrize("level", [0.5e-6, 4.5e-6])
def test_model_density_is_current_plus_pedestal_over_full_scale(tmp_path, level):
    density = model.model_density(tmp_path, MODEL, level)
    assert density == pytest.approx((level + 0.06e-6) / 5.3e-6, abs=2 / model.MODEL_DC_COUNT)


def test_model_density_halves_with_twice_the_full_scale(tmp_path):
    density = model.model_density(tmp_path, dict(MODEL, FULL_SCALE=10.6e-6), 4.5e-6)
    assert density == pytest.approx(4.56e-6 / 10.6e-6, abs=2 / model.MODEL_DC_COUNT)


def test_model_tone_lands_near_the_first_order_figure(tmp_path):
    result = model.tone_sndr(tmp_path, MODEL, 5.3e-6, 0.0)
    assert 58 < result["sndr_db"] < 66


# PARAMETERS FROM THE BLOCK RUNS

PACKET = {"step_v": 0.2630, "tail_pct": 1e-4, "packet_step_v": 0.2625, "pedestal_step_v": 0.0030,
          "cint_pf": 4.05, "full_scale_ua": 5.31, "pedestal_ua": 0.061}


def test_parameters_take_full_scale_and_pedestal_from_the_packet_run():
    parameters = model.parameters_of(PACKET, {"dc_gain_db": 70.0, "vth_v": 0.751}, 0.3e-3, 1.0)
    assert parameters["FULL_SCALE"] == pytest.approx(5.31e-6)
    assert parameters["PEDESTAL"] == pytest.approx(0.061e-6)
    assert parameters["RATIO"] == pytest.approx(0.2625)
    assert parameters["SETTLING_ERROR"] == pytest.approx(1e-6)
    assert parameters["LEAK"] == pytest.approx(0.2625 * 10 ** (-70 / 20))
    assert parameters["THRESHOLD"] == 0.751
    assert parameters["OFFSET"] == 0.3e-3


def test_parameters_scale_the_packet_step_with_the_reference():
    parameters = model.parameters_of(PACKET, {"dc_gain_db": 70.0, "vth_v": 0.75}, 0.0, 0.5)
    assert parameters["RATIO"] == pytest.approx(2 * 0.2625)
    assert parameters["VREF"] == 0.5


def test_packet_run_needs_every_figure():
    text = "".join(f"{name} = {value}\n" for name, value in PACKET.items() if name != "cint_pf")
    with pytest.raises(RecordError, match="cint_pf"):
        model.figures(text, model.PACKET_FIGURES)
