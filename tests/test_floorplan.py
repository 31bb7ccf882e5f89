"""Tests of the floorplan that gives the top level its route capacitors."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import floorplan  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("points", [[(0, 0), (3, 4), (1, 10)], [(1, 10), (3, 4), (0, 0)]])
def test_half_perimeter(points):
    assert floorplan.half_perimeter(points) == 13


def test_mirrored_leaf_turns_its_lower_edge_up():
    assert floorplan.place((1, 2), (10, 20), (5, 8), "MX") == (11, 26)
    assert floorplan.place((1, 2), (10, 20), (5, 8), "") == (11, 22)


def test_capacitor_of_a_known_route():
    lines = floorplan.capacitor_lines({"A": [("x1", (0, 0)), ("x2", (10, 5))]})
    assert lines[0] == floorplan.BEGIN and lines[-1] == floorplan.END
    assert "CrA A VSS 1.35f" in lines


def test_block_is_replaced_or_inserted():
    top = ".subckt autonul A\nx1 A leaf\n.ends autonul\n"
    first = floorplan.with_capacitors(top, [floorplan.BEGIN, "CrA A VSS 1f", floorplan.END])
    assert first.index("CrA A VSS 1f") < first.index(".ends autonul")
    second = floorplan.with_capacitors(first, [floorplan.BEGIN, "CrA A VSS 2f", floorplan.END])
    assert "CrA A VSS 2f" in second and "1f" not in second
    with pytest.raises(floorplan.FloorplanError, match="ends autonul"):
        floorplan.with_capacitors(".subckt other A\n.ends\n", ["x"])


def test_missing_port_label_fails():
    top = ".subckt autonul OUT REF\nxcmp VDD VSS OUT REF STROBE CMP comparator\n.ends autonul\n"
    leaves = {"comparator": ((31.6, 20.1), {"INP": (1.0, 1.0)})}
    with pytest.raises(floorplan.FloorplanError, match="no label for its port INM"):
        floorplan.routes(top, leaves)


def test_unplaced_instance_fails():
    top = ".subckt autonul OUT\nxnew OUT leaf\n.ends autonul\n"
    with pytest.raises(floorplan.FloorplanError, match="no place"):
        floorplan.routes(top, {})


def test_top_level_follows_the_floorplan():
    done = subprocess.run([sys.executable, "doc/floorplan.py", "--check"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_overlapping_leaves_fail(monkeypatch):
    top = ".subckt autonul A\nxone A leaf\nxtwo A leaf\n.ends autonul\n"
    leaves = {"leaf": ((10.0, 10.0), {})}
    monkeypatch.setattr(floorplan, "PLACES", {"xone": (500.0, 0.0, ""), "xtwo": (505.0, 5.0, "")})
    with pytest.raises(floorplan.FloorplanError, match="xone overlaps xtwo"):
        floorplan.check_overlaps(top, leaves)
    monkeypatch.setattr(floorplan, "PLACES", {"xone": (500.0, 0.0, ""), "xtwo": (510.0, 0.0, "")})
    floorplan.check_overlaps(top, leaves)
