import importlib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import drives  # noqa: E402

BIAS = "bias sf_27: start_us=1.36, ready_rise_v=2.054, ready_fall_v=1.671, overshoot_pct=4.1, undershoot_pct=0, crossings=1"
EFFICIENCY = ("efficiency fs_27 vdd=3.6: drive_v=0.81, eff_pct=88.5, reverse_pct=2e-05, pulses_per_cycle=1, "
              "turnoff_fall_v_us=0.85, turnon_rise_v_us=9.7")
FAILED = "startup ss_low_cold: ngspice: Error: the rail still drifts over the last 20 us; see /x/run.log"


def log(tmp_path, *lines, name="run.log"):
    path = tmp_path / name
    path.write_text("\n".join(lines + ("Not a sign-off. Schematic of kanuka_bias; runs in /x",)) + "\n")
    return path


def test_results_known_answer(tmp_path):
    results = crossings.read_results([log(tmp_path, BIAS, EFFICIENCY)])
    assert results[("bias", "sf_27", None)]["ready_rise_v"] == 2.054
    assert results[("bias", "sf_27", None)]["ready_fall_v"] == 1.671
    assert results[("efficiency", "fs_27", "3.6")]["eff_pct"] == 88.5
    assert ("efficiency", "fs_27", "2.5") not in results


def test_failed_run_keeps_its_reason(tmp_path):
    results = crossings.read_results([log(tmp_path, FAILED)])
    text, complete = crossings.cell(results[("startup", "ss_low_cold", None)], [("t90_us", "t90", "us", ".1f")])
    assert text == "failed: ngspice: Error: the rail still drifts over the last 20 us"
    assert not complete


@pytest.mark.parametrize("line", ["bias sf_27: start_us=abc, crossings=1", "bias sf_27: start_us=1.2, garbage",
                                  "bias sf_27: start_us=nan"])
def test_garbled_figures_fail(tmp_path, line):
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([log(tmp_path, line)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([tmp_path / "absent.log"])


def test_result_twice_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([log(tmp_path, BIAS, name="a.log"), log(tmp_path, BIAS, name="b.log")])


def test_table_marks_missing_and_failed(tmp_path):
    text, complete = crossings.table(crossings.read_results([log(tmp_path, BIAS, FAILED)]))
    assert not complete
    assert "ready rises 2.054 V, ready falls 1.671 V" in text
    assert "failed: ngspice: Error" in text
    assert "not run" in text


def test_table_complete(tmp_path):
    results = {}
    for bench, point, entries in crossings.ROWS:
        for corner in crossings.CROSSINGS:
            results[(bench, corner, point)] = {name: 1.0 for name, _, _, _ in entries}
    text, complete = crossings.table(results)
    assert complete
    assert "missing" not in text and "not run" not in text


def test_table_missing_figure_is_incomplete():
    results = {(bench, corner, point): {name: 1.0 for name, _, _, _ in entries}
               for bench, point, entries in crossings.ROWS for corner in crossings.CROSSINGS}
    del results[("delay", "fs_27", "3.6")]["voff_mv"]
    text, complete = crossings.table(results)
    assert not complete
    assert "Voff missing" in text


def test_slopes_in_volts_a_second(tmp_path):
    lines = crossings.slope_lines(crossings.read_results([log(tmp_path, EFFICIENCY)]), tmp_path)
    assert ".param turnoff_fall_fs_27_3p6 = 8.5e+05" in lines
    assert ".param turnon_rise_fs_27_3p6 = 9.7e+06" in lines


def test_slopes_missing_figure_fails(tmp_path):
    line = "efficiency fs_27 vdd=2.5: drive_v=0.81, eff_pct=88.5, turnon_rise_v_us=9.7"
    with pytest.raises(crossings.CrossingError):
        crossings.slope_lines(crossings.read_results([log(tmp_path, line)]), tmp_path)


def test_slopes_without_runs_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.slope_lines(crossings.read_results([log(tmp_path, FAILED)]), tmp_path)


def test_drives_read_back(tmp_path):
    found = [("ss_low_cold", 3.6, 0.81234, [(0.8, -1e-3), (0.81234, 1e-5)]),
             ("sf_27", 2.5, None, "no drive holds 2.5 V at sf_27 within 8 tries")]
    path = tmp_path / "crossing_drives.spice"
    path.write_text("\n".join(crossings.drive_lines(found, tmp_path)) + "\n")
    assert drives.drive(path, "ss_low_cold", 3.6) == 0.81234
    with pytest.raises(drives.DriveError):
        drives.drive(path, "sf_27", 2.5)
    with pytest.raises(drives.DriveError):
        drives.drive(path, "ss_low_cold", 2.5)


def test_table_command_fails_when_incomplete(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/crossings.py"), "table", str(log(tmp_path, BIAS))],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "ready rises 2.054 V" in done.stdout


def test_efficiency_takes_the_crossing_drive(tmp_path, monkeypatch):
    path = tmp_path / "drives.spice"
    path.write_text(".param drive_sf_27_2p5 = 0.75500\n")
    monkeypatch.setenv("CROSSING_DRIVES", str(path))
    wrapper = importlib.import_module("crossing_efficiency")
    wrapper = importlib.reload(wrapper)
    seen = []
    monkeypatch.setattr(wrapper.efficiency, "main",
                        lambda: seen.append(wrapper.drives.drive(ROOT / "tests/cases/drives.spice", "sf_27", 2.5)))
    monkeypatch.setattr(wrapper.drives, "drive", wrapper.drives.drive)
    wrapper.main()
    assert seen == [0.755]
    with pytest.raises(drives.DriveError):
        wrapper.drives.drive(ROOT / "tests/cases/drives.spice", "tt", 2.5)


def test_delay_takes_the_crossing_slopes(tmp_path, monkeypatch):
    path = tmp_path / "slopes.spice"
    monkeypatch.setenv("CROSSING_SLOPES", str(path))
    wrapper = importlib.reload(importlib.import_module("crossing_delay"))
    seen = []
    monkeypatch.setattr(wrapper.delay, "main", lambda: seen.append(wrapper.delay.SLOPES))
    monkeypatch.setattr(wrapper.delay, "SLOPES", wrapper.delay.SLOPES)
    wrapper.main()
    assert seen == [path]


def shortened(tmp_path, log_lines, more=2):
    folder = tmp_path / "blocks/spec/bias/sf_27"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("\n".join(log_lines) + "\n")
    line = "bias sf_27: start_us=1.36, ready_rise_v=2.054 and %d more" % more
    path = tmp_path / "blocks.log"
    path.write_text(f"{line}\nNot a sign-off. Schematic of kanuka_bias; runs in {tmp_path}/blocks/spec\n")
    return path


def test_shortened_line_reads_its_run_log(tmp_path):
    path = shortened(tmp_path, ["start_us = 1.36", "ready_rise_v = 2.054", "ready_fall_v = 1.671",
                                "settled_v           =  2.49 from=  3.5e-04 to=  3.6e-04", "crossings = 3"], more=3)
    result = crossings.read_results([path])[("bias", "sf_27", None)]
    assert result["ready_rise_v"] == 2.054
    assert result["ready_fall_v"] == 1.671
    assert result["settled_v"] == 2.49
    assert result["crossings"] == 3


@pytest.mark.parametrize("log_lines", [["start_us = 1.36", "ready_fall_v = 1.671"],
                                       ["ready_fall_v = 1.671", "crossings = 1", "overshoot_pct = 4.1"],
                                       ["ready_fall_v = 1.671", "crossings = abc"]])
def test_shortened_line_with_wrong_log_fails(tmp_path, log_lines):
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([shortened(tmp_path, log_lines)])


def test_shortened_line_without_log_fails(tmp_path):
    path = tmp_path / "blocks.log"
    path.write_text("bias sf_27: start_us=1.36 and 2 more\nNot a sign-off. Schematic of kanuka_bias; runs in "
                    f"{tmp_path}/absent\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([path])
    path.write_text("bias sf_27: start_us=1.36 and 2 more\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([path])


def test_failure_ending_in_more_stays_a_failure(tmp_path):
    line = "startup sf_27: ngspice: Error: a, b, c, d, e and 2 more"
    results = crossings.read_results([log(tmp_path, line)])
    assert results[("startup", "sf_27", None)] == "ngspice: Error: a, b, c, d, e and 2 more"


def test_figure_printed_twice_keeps_its_range(tmp_path):
    line = "quiescent sf_27: low_a=5.3992e-05, level_a=0.00021348..5.9957e-05, iq_ua=213.48"
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([log(tmp_path, line)])
    line = "quiescent sf_27: low_a=5.3992e-05, level_a=5.9957e-05..0.00021348, iq_ua=213.48, extra_ns=none"
    result = crossings.read_results([log(tmp_path, line)])[("quiescent", "sf_27", None)]
    assert result["level_a"] == (5.9957e-05, 0.00021348)
    assert result["iq_ua"] == 213.48
    assert "extra_ns" not in result
    text, complete = crossings.cell(result, [("level_a", "level", "A", ".3g"), ("extra_ns", "extra", "ns", ".1f")])
    assert text == "level 6e-05 to 0.000213 A, extra missing"
    assert not complete


@pytest.mark.parametrize("value", ["1.2..abc", "1.2..nan", "1.2...3"])
def test_garbled_range_fails(tmp_path, value):
    with pytest.raises(crossings.CrossingError):
        crossings.read_results([log(tmp_path, f"quiescent sf_27: level_a={value}")])


def test_slopes_from_a_range_fail(tmp_path):
    line = "efficiency fs_27 vdd=2.5: eff_pct=88.5, turnoff_fall_v_us=0.8..0.9, turnon_rise_v_us=9.7"
    with pytest.raises(crossings.CrossingError):
        crossings.slope_lines(crossings.read_results([log(tmp_path, line)]), tmp_path)
