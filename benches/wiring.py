import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import delay  # noqa: E402
import slopes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELL = "kanuka_active_diode"
PORTS = ("sense", "other", "vout", "vdd", "vss", "ibias", "ready", "hold", "gate")
LAYOUT = ROOT / f"build/gds/{CELL}.gds"
BIAS = ROOT / "cells/kanuka_bias.spice"
TURNOFF = ROOT / "benches/turnoff.sp"

# wiring style of each corner, after its cap setting; tt keeps the typical style that signoff uses
STYLES = {"tt": "ngspice()", "ss_cold": "ngspice(hrhc)", "ss_hot": "ngspice(hrhc)", "ff_hot": "ngspice(lrlc)"}

DELAY_FIGURES = ("delay_ns", "delay_on_ns", "delay_off_ns", "von_mv", "voff_mv", "crowbar_on_pc", "crowbar_off_pc")
TURNOFF_FIGURES = {"early": "turnoff_early", "margin_ns": "turnoff_margin_ns"}

# metal pin and label shapes are on no mask, but Magic takes them for metal
UNPRINTED = [(layer, datatype) for layer in range(67, 73) for datatype in (5, 16)]

# the turn-off row is stated at the slow corner, -40 C and 2.5 V
TURNOFF_POINT = ("ss_cold", 2.5)

# signoff's own extraction script, with the style set before the extraction
SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{top}"] eq 0}} {{ error {{the cell was not read}} }}
load "{top}"
select top cell
expand
extract style {style}
extract style
puts "UNIT [cif scale out]"
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {top}.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def style(corner):
    if corner not in STYLES:
        raise WiringError(f"no wiring style for corner {corner}")
    return STYLES[corner]


def flat_layout(source, target, top=CELL):
    """The top cell flattened, with only its own labels, since Magic finds devices only in layers that share a cell."""
    if not Path(source).is_file():
        raise WiringError(f"no layout {source}; run make layout")
    try:
        library = gdstk.read_gds(str(source))
    except Exception as error:  # gdstk raises plain errors on a garbled file
        raise WiringError(f"can't read {source}: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise WiringError(f"{source} holds no cell {top}")
    for name, cell in cells.items():
        if name != top:
            for label in list(cell.labels):
                cell.remove(label)
    flat = cells[top].copy("flat").flatten()
    flat.filter(UNPRINTED, remove=True, polygons=True, paths=True, labels=False)
    output = gdstk.Library(unit=library.unit, precision=library.precision)
    output.add(flat)
    output.write_gds(str(target))
    return target


def magic_script(gds, wiring_style, top="flat"):
    return SCRIPT.format(gds=gds, top=top, style=wiring_style)


def extract(gds, folder, wiring_style, magic="magic"):
    """Magic's netlist of the flat layout in one style; the path of its spice file."""
    if shutil.which(magic) is None:
        raise WiringError(f"{magic} is not installed")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise WiringError(f"no Magic setup {rcfile}")
    script, netlist = folder / "extract.tcl", folder / "flat.spice"
    script.write_text(magic_script(gds, wiring_style))
    netlist.unlink(missing_ok=True)
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    if done.returncode != 0 or "SCRIPT FINISHED" not in log:
        raise WiringError(f"Magic failed on {script}; see extract.log")
    if f'The current style is "{wiring_style}".' not in log:
        raise WiringError(f"Magic did not take the style {wiring_style}; see extract.log")
    if not netlist.is_file():
        raise WiringError(f"Magic wrote no {netlist.name}; see extract.log")
    return netlist


def lines(text):
    """Spice lines with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise WiringError("a continuation opens the netlist")
            joined[-1] += " " + line[1:].strip()
            continue
        joined.append(line)
    return joined


def subcircuit(text, name=CELL, ports=PORTS, flat="flat"):
    """Magic's flat subcircuit renamed, with the schematic's port order; each port must be a net of the layout."""
    body, inside, closed = [], False, False
    for line in lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == flat:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            inside, closed = False, True
            continue
        if inside:
            body.append(line.split(" $ ")[0].rstrip())
    if not closed:
        raise WiringError(f"the netlist has no whole subcircuit {flat}")
    devices = [line for line in body if line[0].lower() == "x"]
    if not devices:
        raise WiringError(f"the subcircuit {flat} holds no device")
    nets = {word for line in body for word in line.split()[1:] if "=" not in word}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise WiringError(f"the layout has no net labelled {', '.join(missing)}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}", ""])


def value(word):
    """A spice number with its scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?\w*", word.lower())
    if not match:
        raise WiringError(f"can't read the number '{word}'")
    return float(match[1]) * (1e6 if match[2] == "meg" else SCALE.get(match[2], 1.0))


def wiring_capacitance(text):
    """Total capacitance of the capacitors in a netlist, in farads."""
    total = 0.0
    for line in lines(text):
        words = line.split(" $ ")[0].split()
        if words[0][0].lower() == "c":
            if len(words) < 4:
                raise WiringError(f"can't read '{line}'")
            total += value(words[3])
    return total


def devices(text):
    """Each device in order, as its nets and its model with sizes."""
    found = []
    for line in lines(text):
        words = line.split(" $ ")[0].split()
        if words[0][0].lower() == "x":
            nets_and_model = [word for word in words[1:] if "=" not in word]
            if len(nets_and_model) < 2:
                raise WiringError(f"can't read '{line}'")
            sizes = tuple(sorted(word.lower() for word in words if "=" in word))
            found.append((nets_and_model[:-1], (nets_and_model[-1].lower(), sizes)))
    return found


def signoff_names(own, signed, ports=PORTS):
    """signoff's name for each net of the own extraction, device by device; both extract one layout, so their devices
    come in the same order with the same sizes, and any difference refuses the own netlist as another layout."""
    ours, theirs = devices(own), devices(signed)
    if not theirs:
        raise WiringError("signoff's netlist holds no device")
    if len(ours) != len(theirs):
        raise WiringError(f"the extraction has {len(ours)} devices and signoff's {len(theirs)}, so it is another layout")
    names = {}
    for index, ((nets, kind), (named, named_kind)) in enumerate(zip(ours, theirs)):
        if kind != named_kind or len(nets) != len(named):
            raise WiringError(f"device {index} is {kind[0]} {' '.join(kind[1])} here and {named_kind[0]} "
                              f"{' '.join(named_kind[1])} in signoff's netlist, so it is another layout")
        for net, name in zip(nets, named):
            if names.setdefault(net, name) != name:
                raise WiringError(f"net {net} is both {names[net]} and {name} in signoff's netlist")
    if len(set(names.values())) != len(names):
        raise WiringError("two nets of the extraction are one net in signoff's netlist")
    if wrong := [port for port in ports if names.get(port, port) != port]:
        raise WiringError(f"port {wrong[0]} is {names[wrong[0]]} in signoff's netlist")
    return names


def renamed(text, names):
    """A netlist with the nets of its devices and capacitors renamed; other lines as they are."""
    result = []
    for line in text.split("\n"):
        words = line.split()
        kind = words[0][0].lower() if words else ""
        if kind == "x":
            model = max(index for index, word in enumerate(words) if "=" not in word)
            words[1:model] = [names.get(word, word) for word in words[1:model]]
            line = " ".join(words)
        elif kind == "c" and len(words) >= 4:
            words[1:3] = [names.get(word, word) for word in words[1:3]]
            line = " ".join(words)
        result.append(line)
    return "\n".join(result)


def run(folder, name, text):
    """One ngspice run in the folder; the figures that it printed."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise WiringError(f"ngspice failed on {path} (exit {done.returncode}); see {name}.log")
    return dict(delay.figures(done.stdout))


def needed(printed, names, run_name):
    missing = [name for name in names if name not in printed]
    if missing:
        raise WiringError(f"the {run_name} run printed no {', '.join(missing)}; see {run_name}.log")
    return [printed[name] for name in names]


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WiringError(f"can't read {what}: {error}") from None


def measure(corner, supply, header, signed, folder):
    """The core extracted in its corner's style, then the delay deck, and at the turn-off point the turnoff deck."""
    wiring_style = style(corner)
    measured = slopes.slopes(delay.SLOPES, corner, supply)
    signed_text = read(signed, "signoff's netlist")
    text = subcircuit(extract(flat_layout(LAYOUT, folder / "flat.gds"), folder, wiring_style).read_text())
    text = renamed(text, signoff_names(text, signed_text))
    own, typical = wiring_capacitance(text), wiring_capacitance(signed_text)
    if typical <= 0:
        raise WiringError("signoff's netlist holds no wiring capacitance")
    figures = {"wiring_ff": 1e15 * own, "typical_wiring_ff": 1e15 * typical, "wiring_ratio": own / typical}

    core = folder / f"{CELL}.spice"
    core.write_text(text)
    try:
        deck_text = delay.deck(delay.TEMPLATE.read_text(), header, core, measured, delay.output_devices(text))
    except delay.DelayBenchError as error:
        raise WiringError(f"no delay deck: {error}") from None
    printed = run(folder, "delay", deck_text)
    needed(printed, DELAY_FIGURES, "delay")
    figures |= printed

    if (corner, supply) == TURNOFF_POINT:
        both = folder / "core_and_bias.spice"
        both.write_text(f".include {core}\n.include {BIAS}\n")
        printed = run(folder, "turnoff", delay.placed(TURNOFF.read_text(), header, both))
        figures |= dict(zip(TURNOFF_FIGURES.values(), needed(printed, list(TURNOFF_FIGURES), "turnoff")))
    return wiring_style, figures


def main():
    corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        wiring_style, figures = measure(corner, supply, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    except (WiringError, slopes.SlopeError) as error:
        sys.exit(f"wiring bench failed: {error}")
    print(f"wiring style {wiring_style}")
    for name, number in figures.items():
        print(f"{name} = {number:.10g}")


if __name__ == "__main__":
    main()
