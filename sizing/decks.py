from sizing.kit import CORNERS, NFET, PFET, corner_header, transistor

LENGTHS = [0.5, 1, 2]
GMID_WIDTH = 10
VGS_STEP = 0.01

FANOUTS = [1, 2, 4, 6, 8]
STAGE_WIDTHS = [2, 10, 50]
PERIOD = 40e-9

# the kit bins on total width up to 1.01 mm, so each device is built of 1 mm instances
POWER_DEVICES = {
    "mp": {"model": PFET, "instances": 5},
    "mn": {"model": NFET, "instances": 2},
    "ms": {"model": NFET, "instances": 1},
}
POWER_INSTANCE = {"w": 1000, "l": 0.5, "nf": 10}
RON_VDS = 0.05
RON_SUPPLIES = [2.5, 3.6]


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set filetype=ascii", *lines, ".endc", ".end", ""])


def length_tag(length):
    return f"l{length:g}".replace(".", "p")


def device_vector(instance, model, parameter):
    return f"@m.x{instance}.m{model}[{parameter}]"


def gmid_deck(corner, device):
    """DC sweep of Vgs at Vds = vdd/2, body at source, one device per length.

    The pfet is swept to negative gate and drain voltages, so its source and
    body stay at ground like the nfet's.
    """
    vdd = CORNERS[corner]["vdd"]
    model = NFET if device == "nfet" else PFET
    sign = 1 if device == "nfet" else -1
    lines = [f"* gm/id sweep, {device}, {corner}", corner_header(corner)]
    lines.append(".option reltol=1e-6 abstol=1e-16 gmin=1e-15")
    lines.append("vgate gate 0 0")
    saves = []
    for length in LENGTHS:
        tag = length_tag(length)
        lines.append(f"vdrain_{tag} drain_{tag} 0 {sign * vdd / 2:g}")
        lines.append(transistor(tag, f"drain_{tag}", "gate", "0", "0", model, GMID_WIDTH, length))
        saves.append(f"i(vdrain_{tag})")
        for parameter in ["gm", "gds", "cgg", "cgso", "cgdo"]:
            saves.append(device_vector(tag, model, parameter))
    stop = sign * vdd
    lines.append(control([
        "save " + " ".join(saves),
        f"dc vgate 0 {stop:g} {sign * VGS_STEP:g}",
        "write gmid.raw",
    ]))
    return "\n".join(lines)


def stage_subcircuit(name, wn, wp):
    return "\n".join([
        f".subckt {name} in out vdd vss",
        transistor("n", "out", "in", "vss", "vss", NFET, wn, 0.5),
        transistor("p", "out", "in", "vdd", "vdd", PFET, wp, 0.5),
        ".ends",
    ])


def chain(tag, stage, fanout, vdd):
    """A stage of a tapered chain: its driver and itself each see fanout like stages.

    The input passes a shaping stage and a driver, both with fanout like
    loads, so the stage's own input edge is the one it makes. Each of its
    loads drives fanout like stages too, which keeps their Miller charge.
    """
    lines = [
        f"vsource_{tag} source_{tag} 0 pulse(0 {vdd:g} 2n 0.2n 0.2n {PERIOD / 2 - 0.2e-9:g} {PERIOD:g})",
        f"rsource_{tag} source_{tag} shape_{tag} 50",
        f"x{tag}_shape shape_{tag} drive_{tag} vdd 0 {stage}",
        f"x{tag}_drive drive_{tag} in_{tag} vdd 0 {stage}",
        f"x{tag}_stage in_{tag} out_{tag} vdd 0 {stage}",
    ]
    for index in range(1, fanout):
        lines.append(f"x{tag}_shape_load{index} drive_{tag} shape_load{index}_{tag} vdd 0 {stage}")
        lines.append(f"x{tag}_drive_load{index} in_{tag} drive_load{index}_{tag} vdd 0 {stage}")
    for index in range(fanout):
        lines.append(f"x{tag}_load{index} out_{tag} load{index}_{tag} vdd 0 {stage}")
        for second in range(fanout):
            lines.append(f"x{tag}_load{index}_{second} load{index}_{tag} end{index}_{second}_{tag} vdd 0 {stage}")
    return lines


def delay_deck(corner, chains):
    """Chains given as (tag, wn, wp, fanout); each has its own source."""
    vdd = CORNERS[corner]["vdd"]
    lines = [f"* inverter stage delay, {corner}", corner_header(corner)]
    lines.append(f"vsupply vdd 0 {vdd:g}")
    stages = {}
    for tag, wn, wp, fanout in chains:
        key = (wn, wp)
        if key not in stages:
            stages[key] = f"stage{len(stages)}"
            lines.append(stage_subcircuit(stages[key], wn, wp))
        lines.extend(chain(tag, stages[key], fanout, vdd))
    saves = [f"v(in_{tag}) v(out_{tag})" for tag, *_ in chains]
    lines.append(control([
        "save " + " ".join(saves),
        f"tran 2p {2 * PERIOD:g} 0 5p",
        "write delay.raw",
    ]))
    return "\n".join(lines)


def ron_supplies(corner):
    return sorted({CORNERS[corner]["vdd"], *RON_SUPPLIES})


def supply_tag(vdd):
    return f"{vdd:g}".replace(".", "v")


def ron_deck(corner):
    """Power devices at 50 mV of drain-source voltage with the gate at the rail.

    The pfet's gate also carries an ac probe for its on capacitance, and a
    slow ramp to the off state for its gate charge.
    """
    lines = [f"* power device on-resistance, {corner}", corner_header(corner)]
    saves = []
    ramp = 100e-9
    for vdd in ron_supplies(corner):
        tag = supply_tag(vdd)
        for name, device in POWER_DEVICES.items():
            node = f"{name}_{tag}"
            if name == "mp":
                lines.append(f"vsource_{node} source_{node} 0 {vdd:g}")
                lines.append(f"vdrain_{node} drain_{node} 0 {vdd - RON_VDS:g}")
                lines.append(
                    f"vgate_{node} gate_{node} 0 dc 0 ac 1 "
                    f"pwl(0 0 10n 0 {10e-9 + ramp:g} {vdd:g} {20e-9 + ramp:g} {vdd:g})"
                )
                body = f"source_{node}"
                saves.append(f"i(vgate_{node})")
            else:
                lines.append(f"vsource_{node} source_{node} 0 0")
                lines.append(f"vdrain_{node} drain_{node} 0 {RON_VDS:g}")
                lines.append(f"vgate_{node} gate_{node} 0 {vdd:g}")
                body = f"source_{node}"
            for index in range(device["instances"]):
                lines.append(transistor(
                    f"{node}_{index}", f"drain_{node}", f"gate_{node}", f"source_{node}", body,
                    device["model"], **POWER_INSTANCE,
                ))
            saves.append(f"i(vdrain_{node})")
    lines.append(control([
        "save " + " ".join(saves),
        "op",
        "write ron.raw",
        "ac lin 1 1meg 1meg",
        "write gate_ac.raw",
        f"tran 0.1n {20e-9 + ramp:g} 0 0.2n",
        "write gate_charge.raw",
    ]))
    return "\n".join(lines)
