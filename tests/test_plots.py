import struct
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402


def run(tmp_path, bench, corner, name, text, extracted=True):
    folder = tmp_path / bench / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    first = plots.EXTRACTED if extracted else "* kanuka_active_diode"
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{first}\n.subckt kanuka_active_diode sense\n")
    return folder


def test_known_file(tmp_path):
    folder = run(tmp_path, "startup", "tt", "startup.txt", " time v(vout) v(xdut.ready)\n 0 0 0\n 1e-6 1.5 0\n 2e-6 2.4 2.3\n")
    assert plots.run_folder(tmp_path, "startup", "tt") == folder
    with pytest.raises(plots.PlotError, match="not a run at"):
        plots.run_folder(tmp_path, "startup", "ss_cold")
    table = plots.waveforms(folder, "startup.txt", ["v(vout)", "v(xdut.ready)"])
    assert list(table["time"]) == [0, 1e-6, 2e-6]
    assert list(table["v(vout)"]) == [0, 1.5, 2.4]
    assert list(table["v(xdut.ready)"]) == [0, 0, 2.3]
    assert plots.core_source(folder) == "extracted core"


def test_missing_column_fails(tmp_path):
    folder = run(tmp_path, "startup", "tt", "startup.txt", "time v(vout)\n0 0\n1e-6 1.5\n2e-6 2.4\n")
    with pytest.raises(plots.PlotError, match="no column"):
        plots.waveforms(folder, "startup.txt", ["v(vout)", "v(xdut.ready)"])


def test_missing_file_fails(tmp_path):
    folder = run(tmp_path, "startup", "tt", "other.txt", "time v(vout)\n0 0\n1e-6 1.5\n2e-6 2.4\n")
    with pytest.raises(plots.PlotError, match="can't read"):
        plots.waveforms(folder, "startup.txt", ["v(vout)"])
    with pytest.raises(plots.PlotError, match="0 runs"):
        plots.run_folder(tmp_path, "overvoltage", "tt")


def test_schematic_core_is_named(tmp_path):
    folder = run(tmp_path, "startup", "tt", "startup.txt", "time v(vout)\n0 0\n1 1\n2 2\n", extracted=False)
    assert plots.core_source(folder) == "schematic core"
    (folder / "cells.spice").unlink()
    with pytest.raises(plots.PlotError):
        plots.core_source(folder)


def test_last_period():
    time = numpy.linspace(0, 3.5e-6, 7001)
    start, stop = plots.last_period(time, numpy.sin(2 * numpy.pi * 1e6 * time + 0.1))
    assert start == pytest.approx(2e-6 - 0.1 / (2 * numpy.pi * 1e6), abs=1e-9)
    assert stop - start == pytest.approx(1e-6, abs=1e-9)
    with pytest.raises(plots.PlotError):
        plots.last_period(time[:1000], numpy.sin(2 * numpy.pi * 1e6 * time[:1000] + 0.1))


def test_shorting_cycle():
    time = numpy.linspace(0, 40e-6, 40001)
    gate = numpy.where((time % 10e-6) > 7e-6, 3.7, 0.0)
    start, stop = plots.shorting_cycle(time, gate, 2.0)
    assert start == pytest.approx(17e-6, abs=2e-9)
    assert stop == pytest.approx(27e-6, abs=2e-9)
    with pytest.raises(plots.PlotError):
        plots.shorting_cycle(time[:20000], gate[:20000], 2.0)


def test_startup_plot_size(tmp_path):
    time = numpy.linspace(0, 360e-6, 3601)
    rail = 2.5 * (1 - numpy.exp(-time / 60e-6))
    ready = numpy.where(rail > 2.1, rail, 0.0)
    rows = "\n".join(f"{t:.6e} {v:.6e} {r:.6e}" for t, v, r in zip(time, rail, ready))
    run(tmp_path, "startup", "tt", "startup.txt", "time v(vout) v(xdut.ready)\n" + rows + "\n")
    path = tmp_path / "startup.png"
    plots.startup(tmp_path, path)
    image = path.read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", image[16:24]) == (640, 400)
    assert len(image) < 100_000
