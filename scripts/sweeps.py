import argparse
import csv
import io
import math
import multiprocessing
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import cycles  # noqa: E402
import drives  # noqa: E402
import efficiency  # noqa: E402
import find_drives  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RAILS = (2.5, 3.3, 3.6)
LOADS_MA = (1, 2, 5, 10, 15, 20)
COUPLING_LOAD = 10e-3
COUPLING_POINTS = 8
PRECHARGE = 2.5
SEARCH_STOP_US = 20
LOAD_STOP_US = 40
TOLERANCE_V = 0.2e-3
STEP_FRACTION = 0.25
TRIES = 8
COUPLING_STOP_US = 800
COUPLING_STEP = 5e-9
WINDOW_CYCLES = 20
SETTLED_V = 0.2e-3
READY_FALL_V = 1.76
SIZE = (6.4, 4.0)
DPI = 100
MODEL_SOURCE = "model"
TRANSISTOR_SOURCE = "transistor, extracted core"
SHORT_PROBE = "v(ndut#short_switch)"


class SweepError(Exception):
    pass


def corner_run(runs, corner):
    """Parameters, header and netlist of one corner's model bench under its --out folder."""
    folder = Path(runs) / corner / "spec" / "model" / corner
    settings = Path(runs) / corner / "spice"
    for path in (folder / "command.log", folder / "header.spice", folder / "cells.spice", settings / ".spiceinit"):
        if not path.exists():
            raise SweepError(f"no {path}: run signoff sim signoff/adsr.toml model --corner {corner} --out {runs}/{corner}")
    names = [printed for printed, _ in model.UNITS.values()] + ["eff_transistor_pct", "eff_model_pct"]
    try:
        found = find_drives.printed(folder / "command.log", names)
    except cycles.MeasureError as error:
        raise SweepError(str(error)) from None
    parameters = {name: found[printed] / factor for name, (printed, factor) in model.UNITS.items()}
    header = header_values(folder / "header.spice")
    return {"corner": corner, "folder": folder.resolve(), "settings": settings.resolve(), "parameters": parameters,
            "supply": header["vdd"], "reference": header["vref"], "transistor_pct": found["eff_transistor_pct"],
            "model_pct": found["eff_model_pct"]}


def header_values(path):
    """vdd and vref of the corner, as the run's header sets them."""
    text = Path(path).read_text()
    values = {}
    for name in ("vdd", "vref"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise SweepError(f"{path} sets no {name}")
        try:
            values[name] = cycles.check_number(name, float(match[1]))
        except (ValueError, cycles.MeasureError):
            raise SweepError(f"{path}: can't read {name} = {match[1]}") from None
    return values


def load_line(text, supply, current):
    """The deck's load line, which must be there once, so that a change in the bench is caught."""
    line = f"xload vout 0 output_load point={supply} current={current}"
    if text.count(line) != 1:
        raise SweepError(f"the efficiency deck holds no single line '{line}'")
    return line


def model_deck(run, supply, current, amplitude, data, stop, sink=False):
    dut = model.MODEL.format(parameters=model.instance(run["parameters"], run["supply"], run["reference"]))
    probes = model.MODEL_PROBES + [SHORT_PROBE]
    text = efficiency.deck(run["corner"], supply, amplitude, run["folder"] / "header.spice", run["folder"] / "cells.spice",
                           data, stop=stop, dut=dut, probes=probes, drains=model.MODEL_DRAINS, current=current)
    if sink:
        # a sink that fades below 0.1 V and is off below vss; without the clamp its exponential runs away
        text = text.replace(load_line(text, supply, current),
                            f"cout vout 0 {efficiency.CAPACITANCE}\n"
                            f"bload vout 0 i = {current} * (1 - exp(-max(v(vout), 0) / 0.1))")
        # samples on a fixed grid keep a long run's file small
        text = text.replace("tran 0.5n", f"option interp\ntran {COUPLING_STEP}")
    return text


def simulate(run, folder, name, text):
    """One ngspice run of the model; the first line of its log that voids it, or None."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run["settings"]))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = model.failures(log)
    if done.returncode != 0 or found:
        return found[0] if found else f"ngspice exit {done.returncode}"
    return None


def rail_drift(run, folder, supply, current, amplitude):
    """Rail drift in volts a cycle at one drive, from the precharged rail, as find_drives measures it."""
    name = f"drive_{amplitude:.5f}"
    data = folder / f"{name}.txt"
    failed = simulate(run, folder, name, model_deck(run, supply, current, amplitude, data, SEARCH_STOP_US))
    if failed:
        raise cycles.MeasureError(f"ngspice failed at {amplitude:.5f} V: {failed}")
    try:
        return find_drives.drift_per_cycle(data)
    finally:
        data.unlink(missing_ok=True)


def first_guess(supply, current):
    """Drive of a parallel tank loaded by the square wave's fundamental, scaled by 1.2 to the tt drives."""
    reactance = 2 * math.pi * 1e6 * 4.7e-6
    parallel = reactance ** 2 / 1.48
    tank = 4 / math.pi * (supply + 0.1)
    return 1.2 * reactance * tank * (1 / parallel + 2 * supply * current / tank ** 2)


def search(drift, first, tries=TRIES, tolerance=TOLERANCE_V, step=STEP_FRACTION):
    """Secant search on the rail's drift a cycle, each step at most step of the last drive; tries counts every run."""
    points = []
    for amplitude in (first, first * 1.03):
        points.append((amplitude, drift(amplitude)))
    while True:
        (a, drift_a), (b, drift_b) = points[-2], points[-1]
        if abs(drift_b) < tolerance:
            return b, points
        if len(points) >= tries or drift_b == drift_a:
            raise SweepError(f"no drive within {tries} tries: " +
                             "; ".join(f"{v:.4f} V {1e3 * s:+.3f} mV" for v, s in points))
        guess = b - drift_b * (b - a) / (drift_b - drift_a)
        guess = min(max(guess, b * (1 - step)), b * (1 + step))
        points.append((guess, drift(guess)))


def load_point(task):
    """One rail and load: the drive that holds the rail, then the efficiency deck at it."""
    run, supply, load_ma, base = task
    current = 1e-3 * load_ma
    folder = Path(base) / run["corner"] / f"load_{drives.key(supply)}_{load_ma}ma"
    folder.mkdir(parents=True, exist_ok=True)
    row = {"corner": run["corner"], "rail_v": supply, "load_ma": load_ma, "source": MODEL_SOURCE}
    try:
        drive, points = search(lambda amplitude: rail_drift(run, folder, supply, current, amplitude),
                               first_guess(supply, current))
    except (SweepError, cycles.MeasureError) as error:
        return row | {"status": f"no drive: {error}"}
    row |= {"drive_v": drive, "tries": len(points), "drift_mv": 1e3 * points[-1][1]}
    data = folder / "efficiency.txt"
    failed = simulate(run, folder, "efficiency", model_deck(run, supply, current, drive, data, LOAD_STOP_US))
    if failed:
        return row | {"status": f"failed: {failed}"}
    try:
        figures = model.model_measure(data, supply, current)
    except cycles.MeasureError as error:
        return row | {"status": f"failed: {error}"}
    finally:
        data.unlink(missing_ok=True)
    return row | {"eff_pct": figures["eff_pct"], "rail_measured_v": figures["rail_v"], "status": "ok"}


def read_partial(path, names):
    """Columns of a wrdata file up to its first row that is not a number, as an aborted run leaves it."""
    header, rows = cycles.read_rows(path)
    if rows.shape[1] != len(header):
        raise cycles.MeasureError(f"{path} has a row of the wrong length")
    bad = ~numpy.all(numpy.isfinite(rows), axis=1)
    bad[1:] |= numpy.diff(rows[:, 0]) <= 0
    rows = rows[:numpy.argmax(bad)] if bad.any() else rows
    lower = [name.lower() for name in header]
    return {"time": rows[:, 0]} | {name: rows[:, lower.index(name.lower())] for name in names}


def coupling_figures(table, current, window=WINDOW_CYCLES):
    """Rail, efficiency and state over the last whole cycles of a run from the precharged rail."""
    time, rail = table["time"], table["v(vout)"]
    differential = table["v(ac1)"] - table["v(ac2)"]
    edges = cycles.cycle_edges(time, differential)
    if len(edges) < window + 2:
        raise cycles.MeasureError(f"only {len(edges) - 1} whole cycles")
    edges = edges[-window - 1:]
    start, stop = edges[0], edges[-1]
    means = cycles.cycle_means(time, rail, edges)
    sink = current * (1 - numpy.exp(-numpy.maximum(rail, 0) / 0.1))
    given = cycles.integral(time, rail * sink, start, stop) + 0.5 * efficiency.CAPACITANCE * (
        cycles.value_at(time, rail, stop) ** 2 - cycles.value_at(time, rail, start) ** 2)
    taken = cycles.integral(time, differential * table["i(vprobe)"], start, stop)
    inside = (time >= start) & (time <= stop)
    shorting = bool(numpy.any(table[SHORT_PROBE][inside] > 0.5))
    shorted = bool(numpy.any(table[SHORT_PROBE] > 0.5))
    drift = float(numpy.polyfit(numpy.arange(len(means)), means, 1)[0])
    return {"rail_v": float(numpy.mean(means)), "rail_min_v": float(rail[inside].min()),
            "rail_max_v": float(rail[inside].max()), "eff_pct": 100 * given / taken if taken > 0 else math.nan,
            "drift_mv": 1e3 * drift, "shorting": shorting, "shorted": shorted, "end_us": 1e6 * stop}


def coupling_status(figures, stop_us=COUPLING_STOP_US):
    if figures["end_us"] < stop_us - 5:
        return "failed"
    if figures["rail_v"] < READY_FALL_V:
        return "collapsed"
    if figures["shorting"]:
        return "shorting"
    if abs(figures["drift_mv"]) < 1e3 * SETTLED_V:
        return "settled"
    return "not settled, between trips" if figures["shorted"] else "not settled"


def coupling_point(task):
    run, index, amplitude, base = task
    folder = Path(base) / run["corner"] / f"coupling_{index}"
    folder.mkdir(parents=True, exist_ok=True)
    row = {"corner": run["corner"], "drive_v": amplitude, "load_ma": 1e3 * COUPLING_LOAD, "source": MODEL_SOURCE}
    data = folder / "coupling.txt"
    data.unlink(missing_ok=True)
    failed = simulate(run, folder, "coupling", model_deck(run, PRECHARGE, COUPLING_LOAD, amplitude, data,
                                                          COUPLING_STOP_US, sink=True))
    try:
        table = read_partial(data, ["v(ac1)", "v(ac2)", "v(vout)", "i(vprobe)", SHORT_PROBE])
        figures = coupling_figures(table, COUPLING_LOAD)
    except cycles.MeasureError as error:
        return row | {"status": f"failed: {failed or error}"}
    finally:
        data.unlink(missing_ok=True)
    row |= {name: figures[name] for name in ("rail_v", "rail_min_v", "rail_max_v", "eff_pct", "drift_mv")}
    status = coupling_status(figures)
    if status == "failed":
        status = f"failed at {figures['end_us']:.1f} us: {failed or 'the data ends early'}; figures of the cycles before"
    return row | {"status": status}


def couplings(weak, strong, points=COUPLING_POINTS):
    """Drives from 0.9 of the weak drive to twice the strong one, in equal ratios."""
    return list(numpy.geomspace(0.9 * weak, 2 * strong, points))


LOAD_COLUMNS = ["corner", "rail_v", "load_ma", "source", "drive_v", "tries", "drift_mv", "eff_pct", "rail_measured_v",
                "status"]
COUPLING_COLUMNS = ["corner", "drive_v", "load_ma", "source", "rail_v", "rail_min_v", "rail_max_v", "eff_pct", "drift_mv",
                    "status"]
FORMATS = {"rail_v": "{:.4f}", "drive_v": "{:.5f}", "drift_mv": "{:+.3f}", "eff_pct": "{:.2f}",
           "rail_measured_v": "{:.4f}", "rail_min_v": "{:.4f}", "rail_max_v": "{:.4f}", "load_ma": "{:g}"}


def cell(name, value):
    if value is None or value == "":
        return ""
    if isinstance(value, float) and not math.isfinite(value):
        return "nan"
    return FORMATS.get(name, "{}").format(value)


def csv_text(comments, columns, rows):
    """The CSV file: comment lines opening with '# ', then the header and one line a row, blank where a figure is absent."""
    out = io.StringIO()
    for line in comments:
        out.write(f"# {line}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(columns)
    for row in rows:
        writer.writerow([cell(name, row.get(name)) for name in columns])
    return out.getvalue()


def provenance(runs, corner_runs):
    lines = ["generated by scripts/sweeps.py (make sweeps), from the model (model/rectifier.va), not the transistors",
             f"corner parameters from signoff sim signoff/adsr.toml model --corner CORNER --out {runs}/CORNER:"]
    for run in corner_runs:
        lines.append(f"  {run['corner']}: extracted at {run['supply']:g} V, run {run['folder'].relative_to(ROOT)}"
                     if run["folder"].is_relative_to(ROOT) else f"  {run['corner']}: extracted at {run['supply']:g} V, "
                     f"run {run['folder']}")
    lines.append("each corner's parameters are used at every rail; only the rail and its gate drive change")
    return lines


def plot_load(rows, corner_runs, path):
    figure, axes = pyplot.subplots(1, len(corner_runs), figsize=SIZE, sharey=True)
    for axis, run in zip(numpy.atleast_1d(axes), corner_runs):
        for supply, colour in zip(RAILS, ("tab:blue", "tab:orange", "tab:green")):
            points = [(row["load_ma"], row.get("eff_pct", math.nan)) for row in rows
                      if row["corner"] == run["corner"] and row["rail_v"] == supply and row["source"] == MODEL_SOURCE]
            axis.plot(*zip(*points), "o-", color=colour, markersize=3, label=f"model, {supply:g} V")
        axis.plot([10], [run["transistor_pct"]], "k*", markersize=9, label="transistor, extracted core")
        axis.annotate(f"{run['supply']:g} V", (10, run["transistor_pct"]), textcoords="offset points", xytext=(4, -10),
                      fontsize=6)
        axis.set_title(run["corner"], fontsize=9)
        axis.set_xlabel("load current (mA)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    numpy.atleast_1d(axes)[0].set_ylabel("efficiency (%)", fontsize=8)
    handles, labels = numpy.atleast_1d(axes)[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=6, loc="upper center", bbox_to_anchor=(0.5, 0.95), ncol=4, frameon=False)
    figure.suptitle("Efficiency against load, model; rail held by the drive; transistor at the corner's vdd", fontsize=9)
    figure.text(0.01, 0.01, "scripts/sweeps.py (make sweeps); model with each corner's extracted parameters, ngspice",
                fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 0.91))
    save(figure, path)


def plot_coupling(rows, corner_runs, weak, strong, path):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    for run, colour in zip(corner_runs, ("tab:blue", "tab:purple", "tab:red")):
        mine = [row for row in rows if row["corner"] == run["corner"] and row.get("rail_v", 0) > READY_FALL_V]
        drive = [row["drive_v"] for row in mine]
        top.plot(drive, [row["eff_pct"] for row in mine], "-", color=colour, label=f"model, {run['corner']}")
        bottom.plot(drive, [row["rail_v"] for row in mine], "-", color=colour)
        for row in mine:
            marker = {"settled": "o", "shorting": "s"}.get(row["status"], "x")
            top.plot(row["drive_v"], row["eff_pct"], marker, color=colour, markersize=4, fillstyle="none")
            bottom.plot(row["drive_v"], row["rail_v"], marker, color=colour, markersize=4, fillstyle="none")
    lost = sorted({row["drive_v"] for row in rows if row.get("rail_v", 0) <= READY_FALL_V})
    if lost:
        bottom.text(lost[0], 2.05, " below: rail lost at " + ", ".join(f"{value:.3f}" for value in lost) + " V",
                    fontsize=6, color="0.3", va="bottom")
    top.set_ylim(60, 100)
    bottom.set_ylim(2.0, 4.0)
    for axis in (top, bottom):
        for level, name in ((weak, "weak"), (strong, "strong")):
            axis.axvline(level, color="0.6", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    top.text(weak, top.get_ylim()[0], " weak", fontsize=6, color="0.4", va="bottom")
    top.text(strong, top.get_ylim()[0], " strong", fontsize=6, color="0.4", va="bottom")
    top.set_ylabel("efficiency (%)", fontsize=8)
    bottom.set_ylabel("rail (V)", fontsize=8)
    bottom.set_xlabel("pickup drive amplitude (V)", fontsize=8)
    top.legend(fontsize=6, loc="lower right")
    figure.suptitle("Efficiency and rail against drive at 10 mA, model; circle settled, square shorting, "
                    "cross otherwise", fontsize=8)
    figure.text(0.01, 0.01, "scripts/sweeps.py (make sweeps); mean of the last 20 cycles from a rail precharged to 2.5 V",
                fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": f"scripts/sweeps.py, matplotlib {matplotlib.__version__}"})
    pyplot.close(figure)
    print(f"{path}: {Path(path).stat().st_size // 1024} kB")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder of the model bench's runs, one --out folder a corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        corner_runs = [corner_run(arguments.runs, corner) for corner in CORNERS]
        table = drives.table(ROOT / "tests/cases/drives.spice")
        weak, strong = table[("tt", "2p5")], table[("tt", "3p6")]
    except (SweepError, drives.DriveError, KeyError) as error:
        sys.exit(f"sweeps: {error}")
    base = (arguments.runs / "model").resolve()
    loads = [(run, supply, load, base) for run in corner_runs for supply in RAILS for load in LOADS_MA]
    drives_list = couplings(weak, strong)
    coupled = [(run, index, amplitude, base) for run in corner_runs for index, amplitude in enumerate(drives_list)]
    with multiprocessing.Pool(arguments.jobs) as pool:
        coupling_rows = pool.map_async(coupling_point, coupled, chunksize=1)
        load_rows = pool.map(load_point, loads, chunksize=1)
        coupling_rows = coupling_rows.get()
    for run in corner_runs:
        load_rows.append({"corner": run["corner"], "rail_v": run["supply"], "load_ma": 10, "source": TRANSISTOR_SOURCE,
                          "eff_pct": run["transistor_pct"], "status": "ok"})
    comments = provenance(arguments.runs, corner_runs)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "sweep_load.csv").write_text(csv_text(
        comments + ["efficiency against load with the rail held at each level by a drive searched on the model",
                    "(secant on the rail's drift a cycle, at most 8 runs); the load is the resistor rail/current;",
                    "transistor rows are the model bench's own efficiency run at the corner's vdd and 10 mA"],
        LOAD_COLUMNS, load_rows))
    (arguments.out / "sweep_coupling.csv").write_text(csv_text(
        comments + [f"efficiency and rail against drive at a 10 mA sink, {COUPLING_STOP_US} us from a rail precharged "
                    f"to {PRECHARGE} V;",
                    f"figures over the last {WINDOW_CYCLES} cycles; drives from 0.9 of the weak ({weak} V) to twice the "
                    f"strong ({strong} V, tt) in equal ratios;",
                    "status: settled below 0.2 mV a cycle, shorting where the switches closed in those cycles, "
                    "collapsed below ready's fall;",
                    "between trips: the switches closed earlier in the run, not in the last cycles, whose figures are a part "
                    "of the sawtooth"],
        COUPLING_COLUMNS, coupling_rows))
    plot_load(load_rows, corner_runs, arguments.out / "sweep_load.png")
    plot_coupling(coupling_rows, corner_runs, weak, strong, arguments.out / "sweep_coupling.png")
    for row in load_rows + coupling_rows:
        if row["status"] not in ("ok", "settled", "shorting"):
            print(", ".join(f"{name} {cell(name, row.get(name))}" for name in COUPLING_COLUMNS[:3] if name in row)
                  + f": {row['status']}")

if __name__ == "__main__":
    main()
