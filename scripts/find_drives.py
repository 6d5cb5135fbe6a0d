import argparse
import os
import multiprocessing
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import drives  # noqa: E402
import efficiency  # noqa: E402
import slopes  # noqa: E402

STOP_US = 20
FIRST_CYCLE = 6
STEP_V = 0.05
TOLERANCE_V = 0.2e-3
TRIES = 8


def rail_slope(folder, corner, supply, amplitude, header, netlist, settings):
    """Rail drift in volts a cycle once the tank has settled, at one drive amplitude."""
    data = folder / f"drive_{amplitude:.5f}.txt"
    deck = folder / f"drive_{amplitude:.5f}.sp"
    deck.write_text(efficiency.deck(corner, supply, amplitude, header, netlist, data, stop=STOP_US))
    # signoff's start-up file sets one thread; without it ngspice takes every core for each run
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(settings))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, env=environment)
    if done.returncode != 0 or not data.exists():
        raise cycles.MeasureError(f"ngspice failed on {deck}")
    slope = drift_per_cycle(data)
    data.unlink()
    return slope


def drift_per_cycle(data):
    """Rail drift in volts a cycle of a run's data file, fitted over the cycles after the tank has settled."""
    table = cycles.read_table(data, ["v(ac1)", "v(ac2)", "v(vout)"])
    time, rail = table["time"], table["v(vout)"]
    edges = cycles.cycle_edges(time, table["v(ac1)"] - table["v(ac2)"])
    means = cycles.cycle_means(time, rail, edges)
    if len(means) < FIRST_CYCLE + 4:
        raise cycles.MeasureError(f"only {len(means)} cycles in {data}")
    later = means[FIRST_CYCLE:]
    return float(numpy.polyfit(numpy.arange(len(later)), later, 1)[0])


def first_guess(supply):
    """A drive near the answer, from the tt runs: about 0.74 V at 2.5 V, rising 55 mV a volt of rail."""
    return 0.74 + 0.055 * (supply - 2.5)


def search(folder, corner, supply, header, netlist, settings):
    """Secant search on the rail's drift a cycle, in steps of at most STEP_V so that shorting stays off."""
    low = first_guess(supply)
    high = low + 0.02
    points = [(low, rail_slope(folder, corner, supply, low, header, netlist, settings)),
              (high, rail_slope(folder, corner, supply, high, header, netlist, settings))]
    for _ in range(TRIES):
        (a, slope_a), (b, slope_b) = points[-2], points[-1]
        if abs(slope_b) < TOLERANCE_V:
            return b, points
        if slope_b == slope_a:
            break
        guess = b - slope_b * (b - a) / (slope_b - slope_a)
        guess = min(max(guess, b - STEP_V), b + STEP_V)
        points.append((guess, rail_slope(folder, corner, supply, guess, header, netlist, settings)))
    raise cycles.MeasureError(f"no drive holds {supply} V at {corner} within {TRIES} tries: {points}")


def printed(path, names):
    """Figures that a bench printed as name = number, each once."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise cycles.MeasureError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            if name.strip() in found:
                raise cycles.MeasureError(f"{path} prints {name.strip()} twice")
            try:
                found[name.strip()] = cycles.check_number(name.strip(), float(value))
            except ValueError:
                raise cycles.MeasureError(f"{path}: can't read '{line}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise cycles.MeasureError(f"{path} does not print {', '.join(missing)}")
    return found


def drop_slopes(folder):
    """The efficiency run's turn-off fall and turn-on rise of the drop, in V/s."""
    figures = printed(folder / "command.log", ["turnoff_fall_v_us", "turnon_rise_v_us"])
    return {"turnoff_fall": 1e6 * figures["turnoff_fall_v_us"], "turnon_rise": 1e6 * figures["turnon_rise_v_us"]}


def point(run):
    """Search one corner and output point from its signoff folder, named CORNER-SUPPLY."""
    corner, _, supply = run.name.rpartition("-")
    found = sorted(run.glob("spec/efficiency/*/header.spice"))
    if len(found) != 1:
        raise cycles.MeasureError(f"{run} holds {len(found)} efficiency runs, not one")
    folder = found[0].parent.resolve()
    settings = (run / "spice").resolve()
    if not (settings / ".spiceinit").exists():
        raise cycles.MeasureError(f"{run} has no spice/.spiceinit from signoff")
    measured = drop_slopes(folder)
    drive, points = search(folder, corner, float(supply), folder / "header.spice", folder / "cells.spice", settings)
    return corner, float(supply), drive, points, measured


def slope_lines(results, source):
    """The drop slopes file, each entry with the run that measured it."""
    lines = ["* drop slopes in V/s at each corner and output point, generated by scripts/find_drives.py (make drives)",
             f"* runs: {source}; the core from its extracted layout",
             "* turnoff_fall is the fall of v(ac) - v(vout) ahead of each turn-off, turnon_rise its rise from the",
             "* rail to each turn-on, each the mean over the efficiency bench's window; benches/delay.py ramps at them"]
    for corner, supply, _, _, measured in sorted(results, key=lambda result: result[:2]):
        figures = ", ".join(f"{name} {1e-6 * measured[name]:.4g} V/us" for name in slopes.NAMES)
        lines.append(f"* {corner} {supply:g} V: {figures} (run {corner}-{supply:g})")
        lines += [slopes.line(name, corner, supply, measured[name]) for name in slopes.NAMES]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder of signoff runs of the efficiency bench, one CORNER-SUPPLY each")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--slopes", type=Path, help="drop slopes file; default drop_slopes.spice beside out")
    arguments = parser.parse_args()
    slopes_out = arguments.slopes or arguments.out.with_name("drop_slopes.spice")
    runs = sorted(path for path in arguments.runs.iterdir() if path.is_dir())
    if not runs:
        sys.exit(f"{arguments.runs} holds no runs")
    with multiprocessing.Pool(arguments.jobs) as pool:
        results = pool.map(point, runs)
    lines = ["* pickup drive amplitudes in volts, generated by scripts/find_drives.py (make drives)",
             "* each holds the precharged rail at its output point with 10 mA; the tries give the rail's drift a cycle"]
    for corner, supply, drive, points, _ in results:
        tries = "; ".join(f"{a:.4f} V {1e3 * s:+.3f} mV" for a, s in points)
        lines += [f"* {corner} {supply:g} V: {tries}", f".param drive_{corner}_{drives.key(supply)} = {drive:.5f}"]
    lines += [".param weak_drive = {drive_tt_2p5}", ".param strong_drive = {drive_tt_3p6}"]
    arguments.out.write_text("\n".join(lines) + "\n")
    source = (f"the efficiency runs in {arguments.runs} (signoff sim signoff/adsr.toml efficiency --corner CORNER "
              "--at vdd=POINT), made with the drives that stood before this search")
    slopes_out.write_text("\n".join(slope_lines(results, source)) + "\n")


if __name__ == "__main__":
    main()
