import math
import re

import drives

PARAMETER = re.compile(r"^\.param\s+(turnoff_fall|turnon_rise)_(\w+?)_(\d+)p(\d+)\s*=\s*(\S+)\s*$")
NAMES = ("turnoff_fall", "turnon_rise")


class SlopeError(Exception):
    pass


def table(path):
    """Drop slopes in V/s by name, corner and output point, from lines .param turnoff_fall_CORNER_2p5 = value."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise SlopeError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines:
        if not line.startswith(".param"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise SlopeError(f"{path}: can't read '{line}'")
        try:
            value = float(match[5])
        except ValueError:
            raise SlopeError(f"{path}: can't read '{line}'") from None
        # a drop at the coil's slope moves about 1 V/us, a tank about 10 V/us
        if not math.isfinite(value) or not 1e4 < value < 1e9:
            raise SlopeError(f"{path}: slope {value} V/s is out of range")
        found[(match[1], match[2], f"{match[3]}p{match[4]}")] = value
    return found


def slopes(path, corner, supply):
    """The turn-off fall and turn-on rise of one corner and output point."""
    found = table(path)
    result = {}
    for name in NAMES:
        entry = (name, corner, drives.key(supply))
        if entry not in found:
            raise SlopeError(f"{path} has no {name} for {corner} at {supply} V")
        result[name] = found[entry]
    return result


def line(name, corner, supply, value):
    return f".param {name}_{corner}_{drives.key(supply)} = {value:.4g}"
