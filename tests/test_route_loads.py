import pytest

from tools import route_loads

LEAF = """* leaf, extracted by Magic
.subckt leaf vss a b
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 2e-15
C1 a inner 1e-15
C2 a b 0.5e-15
.ends leaf
"""

TOP = """* top, extracted by Magic
.subckt top vss pd out
C0 p1 vss 12e-15
C1 p1 xleaf_inner 1e-15
C2 p1 pd 0.3e-15
C3 p1 out 0.01e-15
C4 p1 p1b 0.5e-15
C5 pd vss 4e-15
C6 pd out 0.2e-15
.ends top
"""


def write(tmp_path, name, text):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


def test_the_leaf_share_comes_off_and_the_route_stays(tmp_path):
    top, _ = route_loads.capacitors(write(tmp_path, "top", TOP))
    leaf = route_loads.capacitors(write(tmp_path, "leaf", LEAF))
    loads = route_loads.route_loads(top, {"leaf": leaf}, {"leaf": ["vss", "p1", "p1b"]})
    ground, couplings = route_loads.split(loads)

    # p1: 13.81 fF in the top, 3.5 fF of it inside the leaf, 0.3 fF kept as coupling to pd
    assert ground["p1"] == pytest.approx(13.81e-15 - 3.5e-15 - 0.3e-15)
    assert couplings[("p1", "pd")] == pytest.approx(0.3e-15)
    assert ("p1", "out") not in couplings                  # under the smallest kept coupling
    assert couplings[("pd", "out")] == pytest.approx(0.2e-15)
    assert ground["pd"] == pytest.approx(4e-15)


def test_a_factor_of_two_in_the_top_shows(tmp_path):
    doubled = TOP.replace("C0 p1 vss 12e-15", "C0 p1 vss 24e-15")
    leaf = route_loads.capacitors(write(tmp_path, "leaf", LEAF))
    placed = {"leaf": ["vss", "p1", "p1b"]}
    one = route_loads.split(route_loads.route_loads(route_loads.capacitors(write(tmp_path, "top", TOP))[0], {"leaf": leaf}, placed))[0]
    two = route_loads.split(route_loads.route_loads(route_loads.capacitors(write(tmp_path, "top2", doubled))[0], {"leaf": leaf}, placed))[0]
    assert two["p1"] - one["p1"] == pytest.approx(12e-15)


def test_a_leaf_that_holds_more_than_the_top_fails(tmp_path):
    top, _ = route_loads.capacitors(write(tmp_path, "top", TOP))
    leaf = route_loads.capacitors(write(tmp_path, "leaf", LEAF.replace("C0 a vss 2e-15", "C0 a vss 20e-15")))
    ground, couplings = route_loads.split(route_loads.route_loads(top, {"leaf": leaf}, {"leaf": ["vss", "p1", "p1b"]}))
    with pytest.raises(ValueError):
        route_loads.write(ground, couplings, tmp_path / "routes.inc", "a test")


def test_an_unread_capacitor_line_fails(tmp_path):
    with pytest.raises(ValueError):
        route_loads.capacitors(write(tmp_path, "top", TOP.replace("C5 pd vss 4e-15", "C5 pd vss")))


def test_a_netlist_without_its_subcircuit_fails(tmp_path):
    with pytest.raises(ValueError):
        route_loads.capacitors(write(tmp_path, "top", "C0 a vss 1e-15\n"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        route_loads.capacitors(tmp_path / "none.spice")
