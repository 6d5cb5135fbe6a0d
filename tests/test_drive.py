import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import drive  # noqa: E402


def test_rail_reads_settled_value():
    assert drive.rail("rail_v = 2.4897\ndrift_mv = 0.21\n", "weak") == (pytest.approx(2.4897), pytest.approx(0.21))


@pytest.mark.parametrize("drift", [1.5, -1.5])
def test_rail_refuses_a_drifting_run(drift):
    with pytest.raises(drive.DriveBenchError, match="still drifts"):
        drive.rail(f"rail_v = 3.57\ndrift_mv = {drift}\n", "strong")


@pytest.mark.parametrize("log", ["drift_mv = 0.1\n", "rail_v = garbled\ndrift_mv = 0.1\n", "rail_v = 2.5\n", ""])
def test_rail_refuses_missing_or_garbled_figures(log):
    with pytest.raises(drive.DriveBenchError, match="printed no"):
        drive.rail(log, "weak")


def test_deck_sets_the_point_after_the_kit():
    text = drive.deck("title\n.include cells/kanuka_rectifier.spice\n.include tests/cases/drives.spice\n", "/h.spice",
                      "/n.spice", 3.6, "strong_drive", 290e-6)
    lines = text.split("\n")
    assert lines[:4] == ["title", ".include /h.spice", ".include /n.spice", ".param point=3.6 amplitude=strong_drive stop=0.00029"]
    assert f".include {drive.ROOT}/cells/kanuka_rectifier.spice" in lines
    assert f".include {drive.ROOT}/tests/cases/drives.spice" in lines


def test_points_keep_weak_and_strong_apart():
    assert drive.POINTS["weak"][:2] == (2.5, "weak_drive")
    assert drive.POINTS["strong"][:2] == (3.6, "strong_drive")
    assert drive.POINTS["strong"][2] > drive.POINTS["weak"][2]
