import importlib
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))


@pytest.fixture
def layout():
    import kanuka_active_diode

    return importlib.reload(kanuka_active_diode)


def test_every_dummy_sits_on_its_supply(layout):
    layout.draw()
    assert len(layout.DUMMIES) >= 10
    assert layout.stray_dummies(layout.DUMMIES) == []
    ends = {(dummy[0], dummy[1]) for dummy in layout.DUMMIES}
    # both ends of every matched array
    for left, right in [(("fold_sources", 0), ("fold_sources", 21)), (("latch", 0), ("latch_dummy_right", 0)),
                        (("pair_dummy_left", 0), ("pair_dummy_right", 0)),
                        (("nbias_dummy_left", 0), ("nbias_dummy_right", 0)),
                        (("ibias_dummy_left", 0), ("ibias_dummy_right", 0)),
                        (("shifter_dummy_left_nmos", 0), ("shifter_dummy_right_nmos", 0)),
                        (("shifter_dummy_left_pmos", 0), ("shifter_dummy_right_pmos", 0))]:
        assert left in ends and right in ends


def test_a_dummy_on_a_signal_strip_is_caught(layout):
    row = layout.Row("trial", 0, 10000, 1, "vss", 1000, 500, ["fold1", "vss", "vss", "vss"], ["dummy", "tail", "dummy"])
    row.draw(-2000)
    stray = layout.stray_dummies(layout.DUMMIES)
    assert [(dummy[0], dummy[1]) for dummy in stray] == [("trial", 0)]
    assert stray[0][3] == "fold1"


def test_the_drawn_metal_keeps_its_nets_apart(layout):
    layout.draw()
    assert layout.crossings() == []
    layout.box("met1", 0, 0, 260, 1000, "ibias")
    layout.box("met1", 330, 0, 590, 1000, "fold1")
    assert [(found[1][4], found[2][4]) for found in layout.crossings()] == [("ibias", "fold1")]
