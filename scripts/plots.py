import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cycles  # noqa: E402

EXTRACTED = "* kanuka_active_diode, extracted by Magic"
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    """The one run folder of a bench at a corner, under the --out folder of signoff sim."""
    found = [path for path in sorted((Path(runs) / bench / "spec" / bench).glob("*")) if path.is_dir()]
    if len(found) != 1:
        raise PlotError(f"{Path(runs) / bench} holds {len(found)} runs of {bench}, not one")
    if found[0].name != corner and not found[0].name.startswith(corner + "_vdd_"):
        raise PlotError(f"{found[0]} is not a run at {corner}")
    return found[0]


def waveforms(folder, name, columns):
    """Columns of the wrdata file that a run wrote into its folder."""
    try:
        return cycles.read_table(Path(folder) / name, columns)
    except cycles.MeasureError as error:
        raise PlotError(str(error)) from None


def core_source(folder):
    """Whether the run simulated the extracted core or its schematic, from the netlist that signoff gave it."""
    try:
        text = (Path(folder) / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"can't read the run's netlist: {error}") from None
    if "kanuka_active_diode" not in text:
        raise PlotError(f"{folder}/cells.spice holds no kanuka_active_diode")
    return "extracted core" if EXTRACTED in text.split("\n") else "schematic core"


def last_period(time, differential):
    """Start and end of the last whole cycle, between rising zero crossings of the tank voltage."""
    edges = cycles.crossings(time, differential, 0.0, rising=True)
    if len(edges) < 2:
        raise PlotError("the tank voltage holds no whole cycle")
    return edges[-2], edges[-1]


def shorting_cycle(time, short_gate, level, which=2):
    """From one rise of short_gate through the level to the next; the first cycle carries the start-up overshoot."""
    rises = cycles.crossings(time, short_gate, level, rising=True)
    if len(rises) < which + 1:
        raise PlotError(f"short_gate rises {len(rises)} times, fewer than {which + 1}")
    return rises[which - 1], rises[which]


def inside(table, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    return {name: values[keep] for name, values in table.items()}


def caption(figure, bench, corner, source):
    figure.text(0.01, 0.01, f"{bench} bench, {corner}; transistor circuit with the {source}, ngspice", fontsize=8, color="0.3")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": f"scripts/plots.py, matplotlib {matplotlib.__version__}"})
    pyplot.close(figure)
    print(f"{path}: {Path(path).stat().st_size // 1024} kB")


def finish(figure, panels, title, bench, corner, folder, path):
    for axes in panels:
        axes.grid(alpha=0.3)
    panels[0].set_title(title, fontsize=11)
    caption(figure, bench, corner, core_source(folder))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path)


def startup(runs, path):
    folder = run_folder(runs, "startup", "tt")
    table = waveforms(folder, "startup.txt", ["v(vout)", "v(xdut.ready)"])
    figure, (rail, ready) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    time = 1e6 * table["time"]
    rail.plot(time, table["v(vout)"], color="tab:blue", linewidth=1.0)
    rail.set_ylabel("vout (V)")
    ready.plot(time, table["v(xdut.ready)"], color="tab:orange", linewidth=1.0)
    ready.set_ylabel("ready (V)")
    ready.set_xlabel("time (us)")
    ready.set_xlim(time[0], time[-1])
    finish(figure, (rail, ready), "Start-up from zero at the weak drive, 10 mA load", "startup", "tt", folder, path)


def cycle(runs, path):
    folder = run_folder(runs, "efficiency", "ss_cold")
    names = ["v(ac1)", "v(ac2)", "v(vout)", "v(xdut.gate1)", "i(l.xpickup.l2)"]
    table = waveforms(folder, "efficiency.txt", names)
    start, stop = last_period(table["time"], table["v(ac1)"] - table["v(ac2)"])
    table = inside(table, start, stop)
    figure, (node, gate, coil) = pyplot.subplots(3, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1, 1]})
    time = 1e9 * (table["time"] - start)
    node.plot(time, table["v(ac1)"], label="ac1", color="tab:blue", linewidth=1.0)
    node.plot(time, table["v(vout)"], label="vout", color="black", linewidth=0.8, linestyle="--")
    node.set_ylabel("V")
    node.legend(loc="upper right", fontsize=8)
    gate.plot(time, table["v(xdut.gate1)"], color="tab:green", linewidth=1.0)
    gate.set_ylabel("gate1 (V)")
    coil.plot(time, 1e3 * table["i(l.xpickup.l2)"], color="tab:red", linewidth=1.0)
    coil.set_ylabel("coil (mA)")
    coil.set_xlabel("time from the tank voltage's rising zero (ns)")
    coil.set_xlim(time[0], time[-1])
    finish(figure, (node, gate, coil), "One cycle of active diode 1 at 2.5 V, 10 mA load", "efficiency", "ss_cold", folder, path)


def shorting(runs, path):
    folder = run_folder(runs, "overvoltage", "tt")
    table = waveforms(folder, "overvoltage.txt", ["v(vout)", "v(xdut.short_gate)", "v(xdut.hold)"])
    start, stop = shorting_cycle(table["time"], table["v(xdut.short_gate)"], 2.0)
    margin = 0.15 * (stop - start)
    table = inside(table, start - margin, stop + margin)
    figure, (rail, control) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    time = 1e6 * table["time"]
    rail.plot(time, table["v(vout)"], color="tab:blue", linewidth=1.0)
    rail.set_ylabel("vout (V)")
    control.plot(time, table["v(xdut.hold)"], label="hold", color="tab:orange", linewidth=1.0)
    control.plot(time, table["v(xdut.short_gate)"], label="short_gate", color="tab:green", linewidth=1.0, linestyle="--")
    control.set_ylabel("V")
    control.set_xlabel("time (us)")
    control.set_xlim(time[0], time[-1])
    control.legend(loc="center right", fontsize=8)
    finish(figure, (rail, control), "A shorting cycle at twice the strong drive, 1 mA load", "overvoltage", "tt", folder, path)


def main():
    parser = argparse.ArgumentParser(description="draws the waveform plots from the runs of make plots")
    parser.add_argument("runs", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        startup(args.runs, args.out / "startup_tt.png")
        cycle(args.runs, args.out / "efficiency_cycle_ss_cold.png")
        shorting(args.runs, args.out / "shorting_cycle_tt.png")
    except PlotError as error:
        sys.exit(f"no plot: {error}")


if __name__ == "__main__":
    main()
