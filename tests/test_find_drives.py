import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import find_drives  # noqa: E402


def linear_rail(answer, gain):
    """A rail whose drift a cycle is gain times the drive's distance from the answer."""
    calls = []

    def slope(folder, corner, supply, amplitude, header, netlist, settings):
        calls.append(amplitude)
        return gain * (amplitude - answer)

    return slope, calls


@pytest.mark.parametrize("answer, gain", [(0.7433, 0.06), (0.8101, 0.06), (0.79, 0.2)])
def test_search_finds_a_known_drive(monkeypatch, answer, gain):
    slope, calls = linear_rail(answer, gain)
    monkeypatch.setattr(find_drives, "rail_slope", slope)
    drive, points = find_drives.search(None, "tt", 2.5, None, None, None)
    assert drive == pytest.approx(answer, abs=find_drives.TOLERANCE_V / gain)
    assert len(calls) <= 4


def test_search_steps_at_most_its_limit(monkeypatch):
    slope, calls = linear_rail(2.0, 0.001)
    monkeypatch.setattr(find_drives, "rail_slope", slope)
    with pytest.raises(cycles.MeasureError):
        find_drives.search(None, "tt", 2.5, None, None, None)
    steps = [abs(b - a) for a, b in zip(calls[1:], calls[2:])]
    assert max(steps) <= find_drives.STEP_V + 1e-12


def test_search_refuses_a_rail_that_does_not_answer(monkeypatch):
    monkeypatch.setattr(find_drives, "rail_slope", lambda *arguments: 0.01)
    with pytest.raises(cycles.MeasureError):
        find_drives.search(None, "tt", 2.5, None, None, None)


def test_point_needs_one_run_and_signoff_settings(tmp_path):
    run = tmp_path / "tt-2.5"
    (run / "spec" / "efficiency").mkdir(parents=True)
    with pytest.raises(cycles.MeasureError):
        find_drives.point(run)
    folder = run / "spec" / "efficiency" / "tt_vdd_2.5"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    with pytest.raises(cycles.MeasureError):
        find_drives.point(run)
