import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import find_drives  # noqa: E402
import slopes  # noqa: E402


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


FAKE_NGSPICE = """#!/usr/bin/env python3
import math
import sys

# writes the deck's wrdata file: a 1 MHz tank and a rail that drifts DRIFT volts a cycle
deck = open(sys.argv[-1]).read().split("\\n")
data = [line.split()[1] for line in deck if line.startswith("wrdata")][0]
drift, cycles = DRIFT, CYCLES
with open(data, "w") as handle:
    handle.write("time v(ac1) v(ac2) v(vout)\\n")
    for step in range(cycles * 200 + 1):
        time = step * 5e-9
        tank = 3.0 * math.sin(2 * math.pi * 1e6 * time + 0.3)
        rail = 2.5 + drift * time * 1e6 + 0.02 * math.sin(4 * math.pi * 1e6 * time)
        handle.write(f"{time:.9e} {max(tank, 0):.9e} {max(-tank, 0):.9e} {rail:.9e}\\n")
"""


def fake_ngspice(tmp_path, monkeypatch, drift, cycles_count=20, body=None):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(body or FAKE_NGSPICE.replace("DRIFT", repr(drift)).replace("CYCLES", str(cycles_count)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    return run


@pytest.mark.parametrize("drift", [0.4e-3, -0.4e-3, 0.8e-3])
def test_rail_slope_of_a_known_drift(tmp_path, monkeypatch, drift):
    run = fake_ngspice(tmp_path, monkeypatch, drift)
    slope = find_drives.rail_slope(run, "tt", 2.5, 0.75, "header.spice", "cells.spice", tmp_path)
    assert slope == pytest.approx(drift, rel=0.02)
    assert not (run / "drive_0.75000.txt").exists()
    assert "amplitude=0.75" in (run / "drive_0.75000.sp").read_text()


def test_rail_slope_needs_enough_cycles(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, 0.4e-3, cycles_count=8)
    with pytest.raises(cycles.MeasureError):
        find_drives.rail_slope(run, "tt", 2.5, 0.75, "header.spice", "cells.spice", tmp_path)


def test_rail_slope_fails_when_ngspice_fails(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, 0.0, body="#!/bin/sh\nexit 1\n")
    with pytest.raises(cycles.MeasureError):
        find_drives.rail_slope(run, "tt", 2.5, 0.75, "header.spice", "cells.spice", tmp_path)
    run = fake_ngspice(tmp_path, monkeypatch, 0.0, body="#!/bin/sh\nexit 0\n")
    with pytest.raises(cycles.MeasureError):
        find_drives.rail_slope(run, "tt", 2.5, 0.75, "header.spice", "cells.spice", tmp_path)


LOG = """drive_v = 0.73322
eff_pct = 93.1869
margin_ns = 9.93141
turnoff_fall_v_us = 0.852807
turnon_rise_v_us = 13.5089
"""


def test_drop_slopes_from_the_efficiency_log(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    assert find_drives.drop_slopes(tmp_path) == pytest.approx({"turnoff_fall": 0.852807e6, "turnon_rise": 13.5089e6})


@pytest.mark.parametrize("log", [LOG.replace("turnon_rise_v_us = 13.5089\n", ""),
                                 LOG.replace("13.5089", "nan-ish"), LOG.replace("13.5089", "nan"),
                                 LOG + "turnoff_fall_v_us = 0.9\n", ""])
def test_drop_slopes_refuse_a_missing_or_garbled_log(tmp_path, log):
    (tmp_path / "command.log").write_text(log)
    with pytest.raises(cycles.MeasureError):
        find_drives.drop_slopes(tmp_path)


def test_slope_lines_read_back(tmp_path):
    results = [("tt", 2.5, 0.743, [], {"turnoff_fall": 0.98e6, "turnon_rise": 13.0e6}),
               ("ss_cold", 3.6, 0.799, [], {"turnoff_fall": 1.01e6, "turnon_rise": 12.0e6})]
    path = tmp_path / "drop_slopes.spice"
    path.write_text("\n".join(find_drives.slope_lines(results, "the runs in build/drives")) + "\n")
    assert slopes.slopes(path, "tt", 2.5) == pytest.approx({"turnoff_fall": 0.98e6, "turnon_rise": 13.0e6})
    assert slopes.slopes(path, "ss_cold", 3.6) == pytest.approx({"turnoff_fall": 1.01e6, "turnon_rise": 12.0e6})
    assert "build/drives" in path.read_text()
