import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/drive.sp"
DRIFT_LIMIT_MV = 1.0

# the weak point's rail time constant is about 45 us with its 250 ohm load, so 220 us is five of them;
# the strong point's 360 ohm makes its own longer by the loads' ratio
POINTS = {"weak": (2.5, "weak_drive", 220e-6), "strong": (3.6, "strong_drive", 290e-6)}


class DriveBenchError(Exception):
    pass


def deck(template, header, netlist, supply, amplitude, stop):
    """The drive deck for one point: the kit and the circuit, then the point, then the bench."""
    return delay.placed(template, header, netlist, f"point={supply} amplitude={amplitude} stop={stop:g}")


def rail(log, name):
    """The settled rail of one point's log, refused while it still drifts."""
    printed = dict(delay.figures(log))
    for figure in ("rail_v", "drift_mv"):
        if figure not in printed:
            raise DriveBenchError(f"the {name} run printed no {figure}")
    if abs(printed["drift_mv"]) > DRIFT_LIMIT_MV:
        raise DriveBenchError(f"the rail at the {name} drive still drifts {printed['drift_mv']:.3f} mV over the last 20 us")
    return printed["rail_v"], printed["drift_mv"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    template = TEMPLATE.read_text()
    runs = {}

    # both points at once, each in its own folder
    for name, (supply, amplitude, stop) in POINTS.items():
        place = folder / name
        place.mkdir(exist_ok=True)
        path = place / "drive.sp"
        path.write_text(deck(template, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply, amplitude, stop))
        log = open(place / "drive.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", str(path)], cwd=place, stdout=log, stderr=subprocess.STDOUT, text=True), path, log)

    failures = []
    for name, (process, path, log) in runs.items():
        process.wait()
        log.close()
        text = (path.parent / "drive.log").read_text()
        if process.returncode != 0:
            failures.append(f"ngspice failed on {path} (exit {process.returncode}); see {name}/drive.log")
            continue
        try:
            value, drift = rail(text, name)
        except DriveBenchError as error:
            failures.append(str(error))
            continue
        print(f"{name}_v = {value:.10g}")
        print(f"{name}_drift_mv = {drift:.6g}")
    if failures:
        sys.exit("; ".join(failures))


if __name__ == "__main__":
    main()
