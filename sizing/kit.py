import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "passives": "nominal"},
    "ss_cold": {"process": "ss", "vdd": 2.5, "temp": -40, "passives": "high"},
    "ss_hot": {"process": "ss", "vdd": 2.5, "temp": 85, "passives": "high"},
    "ff_hot": {"process": "ff", "vdd": 3.6, "temp": 85, "passives": "low"},
}

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

PARAMETER_NAMES = {"nominal": "nom", "high": "high", "low": "low"}
RESCAP_NAMES = {"nominal": "typical", "high": "high", "low": "low"}


def library_section(process, library=LIBRARY):
    text = Path(library).read_text()
    match = re.search(
        rf"^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\s*$", text, re.M | re.S
    )
    if not match:
        raise ValueError(f"no section {process} in {library}")
    return match.group(1)


def corner_header(name, library=LIBRARY):
    """Model lines for a corner, from the kit's section with its passives swapped.

    The kit pairs its ss and ff sections with nominal resistors and
    capacitors, so the parameter and rescap files are exchanged here the
    same way its hh and ll sections lay them out.
    """
    corner = CORNERS[name]
    section = library_section(corner["process"], library)
    level = PARAMETER_NAMES[corner["passives"]]
    rescap = RESCAP_NAMES[corner["passives"]]
    swaps = [
        ("parameters_res_nom.spice", f"parameters_res_{level}.spice"),
        ("parameters_cap_nom.spice", f"parameters_cap_{level}.spice"),
        ("res_typical__cap_typical.spice", f"res_{rescap}__cap_{rescap}.spice"),
        ("res_typical__cap_typical__lin.spice", f"res_{rescap}__cap_{rescap}__lin.spice"),
    ]
    for old, new in swaps:
        if section.count(old) != 1:
            raise ValueError(f"{old} appears {section.count(old)} times in section {corner['process']}")
        section = section.replace(old, new)

    base = Path(library).parent
    lines = []
    for line in section.splitlines():
        include = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line)
        if include:
            path = base / include.group(1)
            if not path.is_file():
                raise FileNotFoundError(path)
            line = f'.include "{path}"'
        lines.append(line)
    lines.append(f".temp {corner['temp']}")
    return "\n".join(line for line in lines if line.strip()) + "\n"


def transistor(name, drain, gate, source, body, model, w, l, nf=1):
    """One kit device with junctions of 0.29 um of diffusion beyond the gate."""
    area = 0.29 * w
    perimeter = 2 * (w + 0.29 * nf)
    return (
        f"x{name} {drain} {gate} {source} {body} {model} w={w:g} l={l:g} nf={nf} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
    )
