import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slopes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/delay.sp"
SLOPES = ROOT / "tests/cases/drop_slopes.spice"


def placed(template, header, netlist, parameters=None):
    """A bench template for one run: its title, the kit and the netlist, then any parameters, then the bench,
    with its own includes made absolute."""
    title, _, body = template.partition("\n")
    body = body.replace(".include cells/", f".include {ROOT}/cells/").replace(".include tests/", f".include {ROOT}/tests/")
    line = f".param {parameters}\n" if parameters else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{line}{body}"


def deck(template, header, netlist, measured):
    """The delay deck for one corner and point: the kit and the core, then the slopes, then the bench."""
    return placed(template, header, netlist, " ".join(f"{name}={measured[name]:.6g}" for name in slopes.NAMES))


def figures(log):
    """Lines of name = number that ngspice printed, in order."""
    found = []
    for line in log.split("\n"):
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name and " " not in name:
            try:
                found.append((name, float(value)))
            except ValueError:
                continue
    return found


def main():
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        measured = slopes.slopes(SLOPES, corner, supply)
    except slopes.SlopeError as error:
        sys.exit(f"no slopes: {error}")
    path = folder / "delay.sp"
    path.write_text(deck(TEMPLATE.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], measured))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "delay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed on {path} (exit {done.returncode}); see delay.log")
    printed = dict(figures(done.stdout))
    if "delay_ns" not in printed:
        sys.exit(f"ngspice printed no delay_ns for {path}; see delay.log")
    for name in slopes.NAMES:
        print(f"{name}_v_us = {1e-6 * measured[name]:.6g}")
    for name, value in printed.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
