import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import passive_bridge  # noqa: E402

OMEGA = 2 * math.pi * 1e6


def run(rail=1.2, current_peak=4.8e-3, slope=0.0, count=20):
    """3 V tank, a rail of 1.2 V into 250 ohm (5.76 mW), and an in-phase input current."""
    time = numpy.linspace(0, count * 1e-6, count * 2000 + 1)
    differential = 3.0 * numpy.sin(OMEGA * time)
    return {
        "time": time,
        "v(ac1)": numpy.maximum(differential, 0),
        "v(ac2)": numpy.maximum(-differential, 0),
        "v(vout)": rail + slope * time,
        "i(vprobe)": current_peak * numpy.sin(OMEGA * time),
    }


def test_known_answer():
    figures = passive_bridge.measure(run())
    assert figures["rail_v"] == pytest.approx(1.2, rel=1e-6)
    assert figures["pout_mw"] == pytest.approx(5.76, rel=1e-4)
    assert figures["pin_mw"] == pytest.approx(7.2, rel=1e-4)
    assert figures["eff_pct"] == pytest.approx(80.0, abs=0.01)
    assert figures["peak_ma"] == pytest.approx(4.8, rel=1e-3)
    assert figures["tank_peak_v"] == pytest.approx(3.0, rel=1e-3)
    assert figures["window_us"] == pytest.approx(9.0, abs=1e-3)


def test_rising_rail_counts_its_stored_energy():
    # the window's mid rail is 1.207 V, and 0.5 mV a cycle stores 220 nF x 1.207 V x 0.5 mV/us (0.133 mW)
    figures = passive_bridge.measure(run(slope=500.0))
    assert figures["drift_mv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["pout_mw"] == pytest.approx(1.207 ** 2 / 0.25 + 0.1328, rel=1e-3)


def test_unsettled_or_reversed_fails():
    with pytest.raises(cycles.MeasureError, match="still moves"):
        passive_bridge.measure(run(slope=-2000.0))
    with pytest.raises(cycles.MeasureError, match="no power"):
        passive_bridge.measure(run(current_peak=-4.8e-3))
    with pytest.raises(cycles.MeasureError, match="fewer than"):
        passive_bridge.measure(run(count=8))


def test_missing_input_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no value"):
        passive_bridge.main()
    (tmp_path / "passive_bridge.txt").write_text("time v(ac1) v(vout)\n0 0 1\n1e-9 1 1\n2e-9 2 1\n")
    with pytest.raises(SystemExit, match="no column"):
        passive_bridge.main()
