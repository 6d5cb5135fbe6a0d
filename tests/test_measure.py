import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycles  # noqa: E402
import delay  # noqa: E402
import efficiency  # noqa: E402
import slopes  # noqa: E402
from test_cycles import FREQUENCY, synthetic  # noqa: E402


def with_reverse_tail(share):
    """The synthetic run with a reverse tail on drain 1 where ac1 is below the rail, in cycle 5."""
    table = synthetic()
    cycle = table["time"] * FREQUENCY
    tail = (cycle >= 5.36) & (cycle < 5.41)
    forward = 2 * 0.1 * 0.1e-6 / math.pi
    table["drain1"] = numpy.where(tail, -share * 2 * forward / 0.05e-6, table["drain1"])
    return table


def write_run(path, table, order=None, leave_out=()):
    """An ngspice wrdata file of the efficiency deck's vectors, the drains as bsim magnitudes of five fingers."""
    columns = {
        "v(ac1)": table["ac1"], "v(ac2)": table["ac2"], "v(vout)": table["vout"], "i(vprobe)": table["input_current"],
        "v(xdut.gate1)": table["gate1"], "v(xdut.gate2)": table["gate2"], "v(xdut.ready)": table["ready"],
        "v(xpickup.n0)": table["coil_voltage"] + 1.0, "v(xpickup.n1)": numpy.full_like(table["time"], 1.0),
        "i(l.xpickup.l2)": table["coil_current"],
    }
    for side in "12":
        for finger in efficiency.FINGERS:
            columns[efficiency.drain_vector(side, finger)] = numpy.abs(table["drain" + side]) / len(efficiency.FINGERS)
    names = [name for name in (order or list(columns)) if name not in leave_out]
    rows = numpy.column_stack([table["time"]] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        numpy.savetxt(handle, rows, fmt="%.9e")
    return path


def test_measure_maps_the_columns_and_orients_the_drains(tmp_path):
    figures = efficiency.measure(write_run(tmp_path / "run.txt", with_reverse_tail(0.03)), 2.5)
    assert figures["eff_pct"] == pytest.approx(80.0, abs=0.3)
    assert figures["pin_mw"] == pytest.approx(31.25, rel=0.01)
    # the tail flows back while ac1 is below the rail, so only its orientation makes it reverse charge
    assert figures["reverse_pct"] == pytest.approx(3.0, rel=0.03)
    assert figures["pulses_per_cycle"] == 1
    assert figures["slope_ma_ns"] == pytest.approx(2.35 / 4.7e-6 * 1e-6, rel=1e-6)
    assert figures["margin_ns"] == pytest.approx(10.0, abs=0.5)


def test_measure_reads_columns_by_name_in_any_order(tmp_path):
    table = with_reverse_tail(0.03)
    forward = efficiency.measure(write_run(tmp_path / "a.txt", table), 2.5)
    names = ["v(ac1)", "v(ac2)", "v(vout)", "i(vprobe)", "v(xdut.gate1)", "v(xdut.gate2)", "v(xdut.ready)",
             "v(xpickup.n0)", "v(xpickup.n1)", "i(l.xpickup.l2)"]
    names += [efficiency.drain_vector(side, finger) for side in "12" for finger in efficiency.FINGERS]
    backward = efficiency.measure(write_run(tmp_path / "b.txt", table, order=names[::-1]), 2.5)
    assert backward == pytest.approx(forward)


def test_measure_sees_swapped_ac_nodes(tmp_path):
    table = with_reverse_tail(0.03)
    table["ac1"], table["ac2"] = table["ac2"], table["ac1"]
    # with the nodes swapped the tank voltage turns over, and the pickup seems to take power
    with pytest.raises(cycles.MeasureError):
        efficiency.measure(write_run(tmp_path / "run.txt", table), 2.5)


def test_measure_fails_on_a_missing_column(tmp_path):
    path = write_run(tmp_path / "run.txt", synthetic(), leave_out=("i(l.xpickup.l2)",))
    with pytest.raises(cycles.MeasureError):
        efficiency.measure(path, 2.5)


def test_efficiency_deck_saves_the_coil_current():
    text = efficiency.deck("tt", 3.3, 0.79, "header.spice", "cells.spice", "data.txt")
    save = [line for line in text.split("\n") if line.startswith("wrdata")][0]
    assert "i(l.xpickup.l2)" in save
    assert save.count("[id]") == 10


SLOPES = """* made by a test
.param turnoff_fall_tt_2p5 = 0.98e6
.param turnon_rise_tt_2p5 = 13.1e6
.param turnoff_fall_ss_cold_3p6 = 1.02e6
.param turnon_rise_ss_cold_3p6 = 12.5e6
"""


def test_slopes_of_a_corner_and_point(tmp_path):
    path = tmp_path / "slopes.spice"
    path.write_text(SLOPES)
    assert slopes.slopes(path, "tt", 2.5) == {"turnoff_fall": 0.98e6, "turnon_rise": 13.1e6}
    assert slopes.slopes(path, "ss_cold", "3.6") == {"turnoff_fall": 1.02e6, "turnon_rise": 12.5e6}
    with pytest.raises(slopes.SlopeError):
        slopes.slopes(path, "tt", 3.6)
    with pytest.raises(slopes.SlopeError):
        slopes.slopes(tmp_path / "none.spice", "tt", 2.5)


@pytest.mark.parametrize("line", [".param turnoff_fall_tt_2p5 = fast", ".param turnoff_fall_tt_2p5 = -0.98e6",
                                  ".param turnoff_fall_tt_2p5 = 0.98", ".param turnoff_fall_tt = 0.98e6"])
def test_slopes_refuse_a_garbled_line(tmp_path, line):
    path = tmp_path / "slopes.spice"
    path.write_text(SLOPES + line + "\n")
    with pytest.raises(slopes.SlopeError):
        slopes.table(path)


def test_slope_line_reads_back(tmp_path):
    path = tmp_path / "slopes.spice"
    path.write_text(slopes.line("turnoff_fall", "ff_hot", 3.6, 1.12e6) + "\n"
                    + slopes.line("turnon_rise", "ff_hot", 3.6, 15.3e6) + "\n")
    assert slopes.slopes(path, "ff_hot", 3.6) == pytest.approx({"turnoff_fall": 1.12e6, "turnon_rise": 15.3e6})


def test_delay_deck_takes_the_slopes_and_the_kit():
    template = "delay title\n.include cells/kanuka_bias.spice\n.param fall={turnoff_fall}\nsave {crowbar_vectors}\n{crowbar_measures}\n.end\n"
    devices = {"pull_up": ["@m.xdut.x1.mp[id]"], "pull_down": ["@m.xdut.x2.mn[id]"]}
    text = delay.deck(template, "/run/header.spice", "/run/cells.spice", {"turnoff_fall": 0.86e6, "turnon_rise": 13.5e6},
                      devices)
    lines = text.split("\n")
    assert lines[0] == "delay title"
    assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
    assert lines[3] == ".param turnoff_fall=860000 turnon_rise=1.35e+07"
    assert f".include {delay.ROOT}/cells/kanuka_bias.spice" in lines


def test_delay_deck_template_uses_the_slopes():
    text = delay.TEMPLATE.read_text()
    assert "rise={turnon_rise}" in text and "fall={turnoff_fall}" in text
    assert "{crowbar_vectors}" in text and "{crowbar_measures}" in text
    assert "4.7u" not in text


def test_delay_figures_from_ngspice_output():
    log = "Note: no compatibility mode\nvon_mv              =  8.750000e+01\nvoff_mv = -3.45e+01\ndelay_ns = 1.881e+01\nx = abc\n"
    assert delay.figures(log) == [("von_mv", 87.5), ("voff_mv", -34.5), ("delay_ns", 18.81)]
