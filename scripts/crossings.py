import argparse
import math
import multiprocessing
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import drives  # noqa: E402

CROSSINGS = ("sf_27", "fs_27", "ss_low_cold", "ff_high_hot")
RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
RANGE = re.compile(r"^([^.]\S*?)\.\.([^.(]\S*?)(?:\(sigma \S+\))?$")
MORE = re.compile(r"^(.*) and (\d+) more$")
SPEC = re.compile(r"^Not a sign-off\..*; runs in (.+)$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# each row of the table: bench, output point or none, and its figures as name, label, unit, format
ROWS = [
    ("bias", None, [("start_us", "start-up", "us", ".2f"), ("ready_rise_v", "ready rises", "V", ".3f"),
                    ("ready_fall_v", "ready falls", "V", ".3f"), ("overshoot_pct", "overshoot", "%", ".1f"),
                    ("undershoot_pct", "undershoot", "%", ".1f"), ("crossings", "crossings", "", ".0f")]),
    ("shorting", None, [("trip_v", "trip", "V", ".3f"), ("release_v", "release", "V", ".3f")]),
    ("quiescent", None, [("iq_ua", "controller current", "uA", ".1f")]),
    ("delay", "2.5", [("von_mv", "Von", "mV", ".1f"), ("voff_mv", "Voff", "mV", ".1f"),
                      ("delay_ns", "delay", "ns", ".2f")]),
    ("delay", "3.6", [("von_mv", "Von", "mV", ".1f"), ("voff_mv", "Voff", "mV", ".1f"),
                      ("delay_ns", "delay", "ns", ".2f")]),
    ("startup", None, [("t90_us", "t90", "us", ".1f"), ("t_ready_us", "ready", "us", ".1f"),
                       ("ready_rail", "rail at ready", "V", ".3f")]),
    ("efficiency", "2.5", [("drive_v", "drive", "V", ".4f"), ("eff_pct", "efficiency", "%", ".1f"),
                           ("reverse_pct", "reverse charge", "%", ".2g"), ("pulses_per_cycle", "pulses", "", ".0f")]),
    ("efficiency", "3.6", [("drive_v", "drive", "V", ".4f"), ("eff_pct", "efficiency", "%", ".1f"),
                           ("reverse_pct", "reverse charge", "%", ".2g"), ("pulses_per_cycle", "pulses", "", ".0f")]),
]


class CrossingError(Exception):
    pass


def read_results(paths):
    """Results of signoff sim by bench, corner and vdd point: a dict of figures, or the failure's text."""
    results = {}
    for path in paths:
        try:
            lines = Path(path).read_text().split("\n")
        except OSError as error:
            raise CrossingError(f"can't read {path}: {error}") from None
        shortened, spec = [], None
        for line in lines:
            if found := SPEC.match(line):
                spec = ROOT / found[1].strip()
            match = RESULT.match(line)
            if not match:
                continue
            bench, corner, at, body = match.groups()
            point = dict(item.split("=") for item in at.split()).get("vdd")
            key = (bench, corner, point)
            if key in results:
                raise CrossingError(f"{path}: {bench} at {corner} {point or ''} appears twice")
            more = MORE.match(body)
            if more and all(FIGURE.match(item.strip()) for item in more[1].split(",")):
                body = more[1]
                shortened.append((key, bench, corner + at.replace(" ", "_").replace("=", "_"), int(more[2])))
            results[key] = figures(body, path)

        # signoff sim lists 30 figures of a run at most, so the rest come from the run's own log
        for key, bench, run, count in shortened:
            if spec is None:
                raise CrossingError(f"{path} shortens {bench} at {run} and names no run folder")
            results[key] = results[key] | hidden_figures(spec / bench / run, results[key], count)
    return results


def hidden_figures(folder, shown, count):
    """The figures that a shortened result line left out, from the run's log, which must hold exactly count more."""
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).exists()]
    if not logs:
        raise CrossingError(f"{folder} holds no run.log or command.log")
    printed = {}
    for line in logs[0].read_text(errors="replace").split("\n"):
        if match := PRINTED.match(line):
            printed.setdefault(match[1].lower(), []).append(match[2])
    hidden = {name: texts for name, texts in printed.items() if name not in shown}
    if len(hidden) != count:
        raise CrossingError(f"{logs[0]} prints {len(hidden)} figures beyond the result line, not {count}")
    found = {}
    for name, texts in hidden.items():
        try:
            values = [float(text) for text in texts]
        except ValueError:
            raise CrossingError(f"{logs[0]}: can't read {name} = {texts}") from None
        if not all(map(math.isfinite, values)):
            raise CrossingError(f"{logs[0]}: {name} is {texts}")
        found[name] = values[0] if len(set(values)) == 1 else (min(values), max(values))
    return found


def figures(body, path):
    """The figures of one result line, or its text where the run failed."""
    items = [item.strip() for item in body.split(",")]
    matches = [FIGURE.match(item) for item in items]
    if not all(matches):
        if any(matches):
            raise CrossingError(f"{path}: can't read '{body}'")
        return body
    found = {}
    for match in matches:
        # a figure printed more than once in a run is given as its range, and none stands for no value
        if match[2] == "none":
            continue
        words = RANGE.match(match[2])
        try:
            values = [float(words[1]), float(words[2])] if words else [float(match[2])]
        except ValueError:
            raise CrossingError(f"{path}: can't read '{match[0]}'") from None
        if not all(map(math.isfinite, values)) or values[0] > values[-1]:
            raise CrossingError(f"{path}: {match[1]} is {match[2]}")
        found[match[1]] = tuple(values) if words else values[0]
    return found


def cell(result, entries):
    """One cell of the table: the figures with their units, or why there are none."""
    if result is None:
        return "not run", False
    if isinstance(result, str):
        return "failed: " + result.split("; see ")[0], False
    parts, complete = [], True
    for name, label, unit, form in entries:
        if isinstance(result.get(name), tuple):
            low, high = result[name]
            parts.append(f"{label} {low:{form}} to {high:{form}}{' ' + unit if unit else ''}")
        elif name in result:
            parts.append(f"{label} {result[name]:{form}}{' ' + unit if unit else ''}")
        else:
            parts.append(f"{label} missing")
            complete = False
    return ", ".join(parts), complete


def table(results, corners=CROSSINGS):
    """The results as an rst list-table, a row a bench and a column a crossing, and whether all are there."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench"]
    lines += [f"     - {corner}" for corner in corners]
    complete = True
    for bench, point, entries in ROWS:
        lines.append(f"   * - {bench}" + (f" at {point} V" if point else ""))
        for corner in corners:
            text, whole = cell(results.get((bench, corner, point)), entries)
            complete = complete and whole
            lines.append(f"     - {text}")
    return "\n".join(lines) + "\n", complete


def slope_lines(results, runs):
    """Drop slopes for benches/delay.py from the crossings' efficiency runs, in V/s."""
    lines = ["* drop slopes in V/s at the crossings, generated by scripts/crossings.py (make crossings)",
             f"* from the efficiency runs of crossings/crossings.toml in {runs}, extracted core, at the drives of",
             "* crossing_drives.spice; the mean fall of v(ac) - v(vout) ahead of each turn-off and its rise to each turn-on"]
    count = 0
    for (bench, corner, point), result in sorted(results.items(), key=lambda item: tuple(map(str, item[0]))):
        if bench != "efficiency" or point is None or isinstance(result, str):
            continue
        key = drives.key(point)
        for name in ("turnoff_fall", "turnon_rise"):
            if not isinstance(result.get(name + "_v_us"), float):
                raise CrossingError(f"the efficiency run at {corner}, {point} V prints no single {name}_v_us")
            value = 1e6 * result[name + "_v_us"]
            if not value > 0:
                raise CrossingError(f"{name} at {corner}, {point} V is {value} V/s")
            lines.append(f".param {name}_{corner}_{key} = {value:.4g}")
        count += 1
    if not count:
        raise CrossingError(f"no efficiency run in {runs} gave figures")
    return lines


def search_point(run):
    """Search the drive of one crossing and output point, from its signoff folder named CORNER-SUPPLY."""
    import find_drives
    corner, _, supply = run.name.rpartition("-")
    found = sorted(run.glob("spec/efficiency/*/header.spice"))
    if len(found) != 1:
        raise CrossingError(f"{run} holds {len(found)} efficiency runs, not one")
    folder = found[0].parent.resolve()
    settings = (run / "spice").resolve()
    if not (settings / ".spiceinit").exists():
        raise CrossingError(f"{run} has no spice/.spiceinit from signoff")
    try:
        drive, points = find_drives.search(folder, corner, float(supply), folder / "header.spice",
                                           folder / "cells.spice", settings)
    except find_drives.cycles.MeasureError as error:
        return corner, float(supply), None, str(error)
    return corner, float(supply), drive, points


def drive_lines(results, runs):
    """The crossings' drive file, each drive with its tries, and a comment where the search failed."""
    lines = ["* pickup drive amplitudes in volts at the crossings, generated by scripts/crossings.py (make crossings)",
             f"* with the search of scripts/find_drives.py on the efficiency bench of crossings/crossings.toml in {runs},",
             "* extracted core; each holds the precharged rail at its output point with 10 mA, and the tries give the",
             "* rail's drift a cycle"]
    for corner, supply, drive, points in results:
        if drive is None:
            lines.append(f"* {corner} {supply:g} V: no drive, {points}")
            continue
        tries = "; ".join(f"{a:.4f} V {1e3 * s:+.3f} mV" for a, s in points)
        lines += [f"* {corner} {supply:g} V: {tries}", f".param drive_{corner}_{drives.key(supply)} = {drive:.5f}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("drives", help="search a drive for each run folder CORNER-SUPPLY")
    search.add_argument("runs", type=Path)
    search.add_argument("out", type=Path)
    search.add_argument("--jobs", type=int, default=2)
    slopes = commands.add_parser("slopes", help="drop slopes from the log of the efficiency runs")
    slopes.add_argument("log", type=Path)
    slopes.add_argument("out", type=Path)
    summary = commands.add_parser("table", help="the rst table of the logs of signoff sim")
    summary.add_argument("logs", type=Path, nargs="+")
    arguments = parser.parse_args()
    try:
        if arguments.command == "drives":
            runs = sorted(path for path in arguments.runs.iterdir() if path.is_dir())
            if not runs:
                raise CrossingError(f"{arguments.runs} holds no runs")
            with multiprocessing.Pool(arguments.jobs) as pool:
                found = pool.map(search_point, runs)
            arguments.out.write_text("\n".join(drive_lines(found, arguments.runs)) + "\n")
            failed = [f"{corner} {supply:g} V: {points}" for corner, supply, drive, points in found if drive is None]
            if failed:
                raise CrossingError("no drive found at " + "; ".join(failed))
        elif arguments.command == "slopes":
            lines = slope_lines(read_results([arguments.log]), arguments.log.parent)
            arguments.out.write_text("\n".join(lines) + "\n")
        else:
            text, complete = table(read_results(arguments.logs))
            print(text, end="")
            if not complete:
                sys.exit("some crossings failed or were not run")
    except CrossingError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
