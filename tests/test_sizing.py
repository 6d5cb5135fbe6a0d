import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import decks, kit, measure, tables  # noqa: E402
from sizing.measure import MeasureError  # noqa: E402

OPERATING_POINT = """Title: * probe
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\ti(vdrain_mp_2v5)\tcurrent
\t1\ti(vdrain_mn_2v5)\tcurrent
Values:
 0\t2.5e-02
\t-4.0e-02
"""

AC_POINT = """Title: * probe
Date: today
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\ti(vgate)\tcurrent
Values:
 0\t1.0e+06,0.0e+00
\t1.5e-06,-5.0e-05
"""

SWEEP = """Title: * probe
Date: today
Plotname: DC transfer characteristic
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(vdrain)\tcurrent
Values:
 0\t0.0
\t-1e-9
 1\t0.5
\t-2e-6
 2\t1.0
\t-3e-4
"""


# raw files

def test_operating_point_is_read_by_name():
    data = measure.parse_raw(OPERATING_POINT)
    assert data["i(vdrain_mp_2v5)"][0] == pytest.approx(0.025)
    assert data["i(vdrain_mn_2v5)"][0] == pytest.approx(-0.04)


def test_complex_values_keep_their_sign():
    data = measure.parse_raw(AC_POINT)
    assert data["i(vgate)"][0] == pytest.approx(complex(1.5e-6, -5e-5))
    assert data["frequency"][0].real == pytest.approx(1e6)


def test_sweep_keeps_point_order():
    data = measure.parse_raw(SWEEP)
    assert list(data["v(v-sweep)"]) == [0.0, 0.5, 1.0]
    assert list(data["i(vdrain)"]) == [-1e-9, -2e-6, -3e-4]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("\t-3e-4\n", ""),
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("No. Variables: 2", "No. Variables: x"),
    lambda text: text.replace(" 1\t0.5", " 2\t0.5"),
    lambda text: text.replace("-2e-6", "nan"),
    lambda text: text.replace("-2e-6", "garbage"),
    lambda text: text.split("Values:")[0],
    lambda text: text.replace("Flags: real\n", ""),
    lambda text: "",
])
def test_garbled_raw_raises(garble):
    with pytest.raises((MeasureError, ValueError)):
        measure.parse_raw(garble(SWEEP))


def test_missing_raw_raises(tmp_path):
    with pytest.raises(OSError):
        measure.read_raw(tmp_path / "none.raw")


def test_missing_vector_raises():
    with pytest.raises(MeasureError):
        measure.vector(measure.parse_raw(SWEEP), "i(vother)")


# gm/id

def test_gm_id_of_exponential_is_exact():
    vgs = np.linspace(0.2, 0.6, 41)
    slope = 1 / (1.4 * 0.02585)
    current = 1e-12 * np.exp(vgs * slope)
    assert measure.gm_over_id(vgs, current) == pytest.approx(np.full(41, slope), rel=1e-9)


def test_gm_id_of_square_law():
    vgs = np.linspace(1.0, 3.0, 2001)
    current = 1e-4 * (vgs - 0.8) ** 2
    result = measure.gm_over_id(vgs, current)
    expected = 2 / (vgs - 0.8)
    assert result[1:-1] == pytest.approx(expected[1:-1], rel=1e-3)
    assert result[1000] == pytest.approx(2 / 1.2, rel=1e-3)


@pytest.mark.parametrize("vgs, current", [
    ([0, 0.1, 0.2], [1e-9, -1e-8, 1e-7]),
    ([0, 0.1, 0.2], [1e-9, 0, 1e-7]),
    ([0.2, 0.1, 0.0], [1e-9, 1e-8, 1e-7]),
    ([0, 0.1, 0.2], [1e-9, 1e-8]),
    ([0, 0.1], [1e-9, 1e-8]),
])
def test_gm_id_rejects_bad_sweeps(vgs, current):
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs, current)


def test_gm_id_level_on_the_falling_branch():
    vgs = np.linspace(0, 3, 301)
    gm_id = np.where(vgs < 0.5, 10 + 20 * vgs, 20 - 5 * (vgs - 0.5))
    density = 1e-6 * vgs
    point = measure.at_gm_id(gm_id, 10, {"vgs": vgs, "density": density})
    assert point["vgs"] == pytest.approx(2.5)
    assert point["density"] == pytest.approx(2.5e-6)
    assert measure.at_gm_id(gm_id, 15, {"vgs": vgs})["vgs"] == pytest.approx(1.5)


@pytest.mark.parametrize("target", [25, 2])
def test_gm_id_level_out_of_reach_raises(target):
    vgs = np.linspace(0, 3, 301)
    gm_id = 20 - 5 * vgs
    with pytest.raises(MeasureError):
        measure.at_gm_id(gm_id, target, {"vgs": vgs})


def test_gm_id_level_rejects_short_column():
    with pytest.raises(MeasureError):
        measure.at_gm_id([20, 15, 10, 5], 12, {"vgs": [0, 1, 2]})


# crossings and edges

TRIANGLE_TIME = np.array([0, 1, 2, 3, 4]) * 1e-9
TRIANGLE = np.array([0, 1, 0, 1, 0])


def test_crossing_by_sense():
    assert measure.crossing_time(TRIANGLE_TIME, TRIANGLE, 0.25, True) == pytest.approx(0.25e-9)
    assert measure.crossing_time(TRIANGLE_TIME, TRIANGLE, 0.25, False) == pytest.approx(1.75e-9)


def test_crossing_after_and_before():
    assert measure.crossing_time(TRIANGLE_TIME, TRIANGLE, 0.5, True, after=1e-9) == pytest.approx(2.5e-9)
    with pytest.raises(MeasureError):
        measure.crossing_time(TRIANGLE_TIME, TRIANGLE, 0.5, True, after=1e-9, before=2.4e-9)


@pytest.mark.parametrize("level, rising, after", [(1.5, True, 0), (0.5, False, 3.6e-9), (0.5, True, 2.6e-9)])
def test_missing_crossing_raises(level, rising, after):
    with pytest.raises(MeasureError):
        measure.crossing_time(TRIANGLE_TIME, TRIANGLE, level, rising, after=after)


def test_crossing_rejects_mismatched_waveforms():
    with pytest.raises(MeasureError):
        measure.crossing_time([0, 1, 2], [0, 1], 0.5, True)


def ramp_wave():
    # rises over 1 ns from 1 ns, falls over 2 ns from 5 ns
    time = np.linspace(0, 10e-9, 10001)
    wave = np.interp(time, [0, 1e-9, 2e-9, 5e-9, 7e-9, 10e-9], [0, 0, 3, 3, 0, 0])
    return time, wave


def test_edges_of_known_ramps():
    time, wave = ramp_wave()
    assert measure.edge_time(time, wave, 0.3, 2.7, True) == pytest.approx(0.8e-9, rel=1e-6)
    assert measure.edge_time(time, wave, 0.3, 2.7, False) == pytest.approx(1.6e-9, rel=1e-6)


def test_edge_without_edge_raises():
    time, wave = ramp_wave()
    with pytest.raises(MeasureError):
        measure.edge_time(time, wave, 0.3, 2.7, True, after=3e-9)
    with pytest.raises(MeasureError):
        measure.edge_time(time, wave, 2.7, 0.3, True)


def stage_waves(fall_delay, rise_delay, fall_edge, rise_edge, vdd=3.0, period=40e-9):
    """An inverting stage with linear edges; edges are given 10-90%."""
    time = np.linspace(0, 2 * period, 80001)
    in_rise = period + 5e-9
    in_fall = in_rise + period / 2
    input_edge = 0.1e-9
    stage_in = np.interp(
        time,
        [0, in_rise - input_edge / 2, in_rise + input_edge / 2, in_fall - input_edge / 2, in_fall + input_edge / 2, 2 * period],
        [0, 0, vdd, vdd, 0, 0],
    )
    fall_full = fall_edge / 0.8
    rise_full = rise_edge / 0.8
    out_fall = in_rise + fall_delay
    out_rise = in_fall + rise_delay
    stage_out = np.interp(
        time,
        [0, out_fall - fall_full / 2, out_fall + fall_full / 2, out_rise - rise_full / 2, out_rise + rise_full / 2, 2 * period],
        [vdd, vdd, 0, 0, vdd, vdd],
    )
    return time, stage_in, stage_out


@pytest.mark.parametrize("fall_delay, rise_delay, fall_edge, rise_edge", [
    (100e-12, 300e-12, 150e-12, 400e-12),
    (300e-12, 100e-12, 400e-12, 150e-12),
])
def test_stage_delays_keep_their_edges(fall_delay, rise_delay, fall_edge, rise_edge):
    time, stage_in, stage_out = stage_waves(fall_delay, rise_delay, fall_edge, rise_edge)
    result = measure.stage_delays(time, stage_in, stage_out, 3.0, after=40e-9, period=40e-9)
    assert result["fall_delay"] == pytest.approx(fall_delay, abs=2e-12)
    assert result["rise_delay"] == pytest.approx(rise_delay, abs=2e-12)
    assert result["fall_edge"] == pytest.approx(fall_edge, abs=2e-12)
    assert result["rise_edge"] == pytest.approx(rise_edge, abs=2e-12)


def test_stage_that_does_not_answer_raises():
    time, stage_in, _ = stage_waves(100e-12, 100e-12, 100e-12, 100e-12)
    with pytest.raises(MeasureError):
        measure.stage_delays(time, stage_in, np.full(time.size, 3.0), 3.0, after=40e-9, period=40e-9)


def test_stage_slower_than_half_a_period_raises():
    time, stage_in, _ = stage_waves(100e-12, 100e-12, 100e-12, 100e-12)
    stage_out = np.interp(time, [0, 69.9e-9, 70.1e-9, 80e-9], [3.0, 3.0, 0.0, 0.0])
    with pytest.raises(MeasureError):
        measure.stage_delays(time, stage_in, stage_out, 3.0, after=40e-9, period=40e-9)


# power devices

def test_on_resistance():
    assert measure.on_resistance(0.05, 0.025) == pytest.approx(2.0)
    assert measure.on_resistance(-0.05, -0.1) == pytest.approx(0.5)


@pytest.mark.parametrize("voltage, current", [(0.05, -0.025), (-0.05, 0.025), (0.05, 0), (0, 0.01), (0.05, math.nan)])
def test_on_resistance_rejects_non_conduction(voltage, current):
    with pytest.raises(MeasureError):
        measure.on_resistance(voltage, current)


def test_capacitance_from_ac_current():
    current = complex(1e-7, 2 * math.pi * 1e6 * 8e-12)
    assert measure.capacitance(current, 1e6) == pytest.approx(8e-12)
    assert measure.capacitance(2 * current, 1e6, amplitude=2) == pytest.approx(8e-12)


def test_capacitance_rejects_inductive_current():
    with pytest.raises(MeasureError):
        measure.capacitance(complex(0, -1e-4), 1e6)


def test_charge_of_known_pulse():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time >= 5e-9) & (time <= 15e-9), 1e-3, 0.0)
    assert measure.charge(time, current) == pytest.approx(10e-12, rel=2e-3)
    assert measure.charge(time, -current, after=10e-9) == pytest.approx(-5e-12, rel=2e-3)


def test_charge_rejects_bad_window():
    with pytest.raises(MeasureError):
        measure.charge([0, 1, 2], [1, 1, 1], after=5)
    with pytest.raises(MeasureError):
        measure.charge([0, 2, 1], [1, 1, 1])


# picks

@pytest.mark.parametrize("rows", [
    [{"name": "a", "value": 1.0}, {"name": "b", "value": 2.0}],
    [{"name": "b", "value": 2.0}, {"name": "a", "value": 1.0}],
])
def test_worst_is_the_largest(rows):
    assert measure.worst(rows, "value")["name"] == "b"


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        measure.worst([], "value")


def test_balanced_ratio():
    ratios = [2, 3, 4]
    rise = [300, 250, 220]
    fall = [200, 240, 280]
    # rise - fall: 100, 10, -60, so the delays meet at 3 + 10/70
    assert measure.balanced_ratio(ratios, rise, fall) == pytest.approx(3 + 1 / 7)
    assert measure.balanced_ratio(ratios, fall, rise) == pytest.approx(3 + 1 / 7)


@pytest.mark.parametrize("ratios, rise, fall", [
    ([2, 3, 4], [300, 290, 280], [200, 210, 220]),
    ([4, 3, 2], [220, 250, 300], [280, 240, 200]),
    ([2, 3], [300, 250, 220], [200, 240, 280]),
])
def test_balanced_ratio_rejects(ratios, rise, fall):
    with pytest.raises(MeasureError):
        measure.balanced_ratio(ratios, rise, fall)


# kit and decks

LIBRARY = """* kit
.lib ss
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss
.lib tt
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl tt
"""


def fake_kit(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(LIBRARY)
    for process in ["ss", "tt"]:
        (tmp_path / "continuous").mkdir(exist_ok=True)
        (tmp_path / "continuous" / f"parameters_fet_{process}.spice").write_text("")
    for level in ["nom", "high", "low"]:
        for kind in ["res", "cap"]:
            (tmp_path / "continuous" / f"parameters_{kind}_{level}.spice").write_text("")
    (tmp_path / "rescap").mkdir()
    for level in ["typical", "high", "low"]:
        (tmp_path / "rescap" / f"res_{level}__cap_{level}.spice").write_text("")
        (tmp_path / "rescap" / f"res_{level}__cap_{level}__lin.spice").write_text("")
    return library


def test_header_swaps_passives(tmp_path):
    library = fake_kit(tmp_path)
    header = kit.corner_header("ss_cold", library)
    assert "parameters_fet_ss.spice" in header
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert "res_high__cap_high.spice" in header and "res_high__cap_high__lin.spice" in header
    assert "_nom" not in header and "typical" not in header
    assert ".temp -40" in header
    assert str(tmp_path / "continuous") in header


def test_header_keeps_typical_passives(tmp_path):
    header = kit.corner_header("tt", fake_kit(tmp_path))
    assert "parameters_res_nom.spice" in header and "res_typical__cap_typical.spice" in header
    assert ".temp 27" in header


def test_header_without_section_or_file_raises(tmp_path):
    library = fake_kit(tmp_path)
    with pytest.raises(ValueError):
        kit.corner_header("ff_hot", library)
    (tmp_path / "rescap" / "res_high__cap_high__lin.spice").unlink()
    with pytest.raises(FileNotFoundError):
        kit.corner_header("ss_hot", library)


def test_transistor_junctions():
    line = kit.transistor("n", "d", "g", "s", "b", kit.NFET, 10, 0.5)
    assert "w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58" in line


def test_ron_deck_builds_power_devices(monkeypatch):
    monkeypatch.setattr(decks, "corner_header", lambda corner: "")
    deck = decks.ron_deck("ss_hot")
    assert decks.ron_supplies("ss_hot") == [2.5, 3.6]
    assert decks.ron_supplies("tt") == [2.5, 3.3, 3.6]
    for tag in ["2v5", "3v6"]:
        assert deck.count(f"xmp_{tag}_") == 5
        assert deck.count(f"xmn_{tag}_") == 2
        assert deck.count(f"xms_{tag}_") == 1
    assert deck.count("w=1000 l=0.5 nf=10") == 16


def test_delay_chain_loads(monkeypatch):
    monkeypatch.setattr(decks, "corner_header", lambda corner: "")
    deck = decks.delay_deck("tt", [("fo4", 10, 25, 4)])
    stages = [line.split() for line in deck.splitlines() if line.startswith("xfo4")]
    inputs = [fields[1] for fields in stages]
    assert inputs.count("in_fo4") == 4
    assert inputs.count("out_fo4") == 4
    assert inputs.count("drive_fo4") == 4
    assert sum(name.startswith("load") for name in inputs) == 16
    assert len(stages) == 3 + 3 + 3 + 4 + 16


# runs

def fake_ngspice(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_without_data_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'exit 0\n')
    with pytest.raises(tables.RunError, match="wrote no"):
        tables.simulate(tmp_path / "out", "probe", "* probe\n.end\n", ["ron.raw"])


def test_run_with_error_fails(tmp_path, monkeypatch):
    body = f"printf '%s' '{SWEEP}' > sweep.raw\necho 'Error: could not find a valid modelname'\n"
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(tables.RunError, match="valid modelname"):
        tables.simulate(tmp_path / "out", "probe", "* probe\n.end\n", ["sweep.raw"])


def test_run_with_exit_code_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'exit 1\n')
    with pytest.raises(tables.RunError, match="exit code 1"):
        tables.simulate(tmp_path / "out", "probe", "* probe\n.end\n", ["ron.raw"])


def test_run_with_data_is_read(tmp_path, monkeypatch):
    body = f"printf '%s' '{SWEEP}' > sweep.raw\n"
    fake_ngspice(tmp_path, monkeypatch, body)
    data = tables.simulate(tmp_path / "out", "probe", "* probe\n.end\n", ["sweep.raw"])
    assert list(data["sweep.raw"]["i(vdrain)"]) == [-1e-9, -2e-6, -3e-4]


def test_entry_point_exits_non_zero_without_data(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'exit 0\n')
    monkeypatch.setattr(decks, "corner_header", lambda corner: "")
    summary = tmp_path / "summary"
    assert tables.main(["--out", str(tmp_path / "out"), "--jobs", "2", "--summary", str(summary)]) == 1
    assert not summary.exists()
