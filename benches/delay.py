import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slopes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/delay.sp"
SLOPES = ROOT / "tests/cases/drop_slopes.spice"
CORE = "kanuka_active_diode"
INSTANCE = "xdut"
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}

# each output device by its gate net, its type and the rail on its other side from the gate
OUTPUT_DEVICES = {"pull_down": ("nfet", "vss"), "pull_up": ("pfet", "vdd")}


class DelayBenchError(Exception):
    pass


def subcircuits(text):
    """Each subcircuit of a netlist by name: its ports and its instances as (name, nodes, model)."""
    lines = []
    for raw in text.lower().split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DelayBenchError(f"continuation with nothing to continue: '{raw}'")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise DelayBenchError(f"can't read '{line}'")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise DelayBenchError(f".ends outside a subcircuit: '{line}'")
            current = None
        elif words[0].startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise DelayBenchError(f"can't read '{line}'")
            found[current][1].append((words[0], nodes[:-1], nodes[-1]))
    if current is not None:
        raise DelayBenchError(f"subcircuit {current} has no .ends")
    return found


def transistors(text, top=CORE):
    """The kit's 5 V transistors under the top subcircuit as (path, type, drain, gate, source), with every net named
    as the top subcircuit sees it."""
    cells = subcircuits(text)
    if top not in cells:
        raise DelayBenchError(f"the netlist has no subcircuit {top}")
    kinds = {model: kind for kind, model in MODELS.items()}
    found = []

    def walk(cell, nets, path):
        for name, nodes, model in cells[cell][1]:
            named = [nets.get(node, "/".join(path + [node])) for node in nodes]
            if model in kinds:
                if len(named) != 4:
                    raise DelayBenchError(f"{'.'.join(path + [name])} has {len(named)} terminals, not 4")
                found.append((path + [name], kinds[model], named[0], named[1], named[2]))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(named):
                    raise DelayBenchError(f"{'.'.join(path + [name])} gives {len(named)} nodes to {model}'s {len(ports)} ports")
                walk(model, dict(zip(ports, named)), path + [name])

    walk(top, {}, [])
    return found


def output_devices(text):
    """Every finger of the two output devices, found by their nets, as ngspice vectors of channel current."""
    found = {}
    for net, (kind, rail) in OUTPUT_DEVICES.items():
        found[net] = [f"@m.{'.'.join([INSTANCE] + path)}.m{MODELS[kind]}[id]"
                      for path, device, drain, gate, source in transistors(text)
                      if device == kind and gate == net and {drain, source} == {"gate", rail}]
        if not found[net]:
            raise DelayBenchError(f"no {kind} from gate to {rail} with its gate on {net} in the netlist")
    return found


def crowbar(devices):
    """ngspice lines that integrate each output device's current over the edge in which it should stay off: the
    pull-up's over the turn-on (tfast to tmid), the pull-down's over the turn-off (tmid to tend)."""
    vectors = " ".join(devices["pull_up"] + devices["pull_down"])
    lines = [f"let {net}_current = " + " + ".join(f"abs({vector})" for vector in devices[net]) for net in OUTPUT_DEVICES]
    lines += ["meas tran crowbar_on integ pull_up_current from=tfast to=tmid",
              "meas tran crowbar_off integ pull_down_current from=tmid to=tend",
              "let crowbar_on_pc = 1e12*crowbar_on",
              "let crowbar_off_pc = 1e12*crowbar_off",
              "print crowbar_on_pc crowbar_off_pc"]
    return vectors, "\n".join(lines)


def placed(template, header, netlist, parameters=None):
    """A bench template for one run: its title, the kit and the netlist, then any parameters, then the bench,
    with its own includes made absolute."""
    title, _, body = template.partition("\n")
    body = body.replace(".include cells/", f".include {ROOT}/cells/").replace(".include tests/", f".include {ROOT}/tests/")
    line = f".param {parameters}\n" if parameters else ""
    return f"{title}\n.include {header}\n.include {netlist}\n{line}{body}"


def deck(template, header, netlist, measured, devices):
    """The delay deck for one corner and point: the kit and the core, then the slopes, then the bench with the
    crowbar measures of the core's own output devices."""
    vectors, lines = crowbar(devices)
    for marker in ("{crowbar_vectors}", "{crowbar_measures}"):
        if marker not in template:
            raise DelayBenchError(f"the delay template has no {marker}")
    body = template.replace("{crowbar_vectors}", vectors).replace("{crowbar_measures}", lines)
    return placed(body, header, netlist, " ".join(f"{name}={measured[name]:.6g}" for name in slopes.NAMES))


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
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        measured = slopes.slopes(SLOPES, corner, supply)
    except slopes.SlopeError as error:
        sys.exit(f"no slopes: {error}")
    try:
        devices = output_devices(Path(netlist).read_text())
        text = deck(TEMPLATE.read_text(), os.environ["SIGNOFF_HEADER"], netlist, measured, devices)
    except (OSError, DelayBenchError) as error:
        sys.exit(f"no delay deck: {error}")
    path = folder / "delay.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "delay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"ngspice failed on {path} (exit {done.returncode}); see delay.log")
    printed = dict(figures(done.stdout))
    for name in ("delay_ns", "crowbar_on_pc", "crowbar_off_pc"):
        if name not in printed:
            sys.exit(f"ngspice printed no {name} for {path}; see delay.log")
    for name in slopes.NAMES:
        print(f"{name}_v_us = {1e-6 * measured[name]:.6g}")
    for name, value in printed.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
