import re

PARAMETER = re.compile(r"^\.param\s+drive_(\w+?)_(\d+)p(\d+)\s*=\s*(\S+)\s*$")


class DriveError(Exception):
    pass


def key(supply):
    whole, _, part = f"{float(supply):.3f}".rstrip("0").rstrip(".").partition(".")
    return f"{whole}p{part or '0'}"


def table(path):
    """Drive amplitudes by corner and output point, from lines .param drive_CORNER_2p5 = volts."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise DriveError(f"can't read {path}: {error}") from None
    found = {}
    for line in lines:
        if not line.startswith(".param drive_"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise DriveError(f"{path}: can't read '{line}'")
        try:
            volts = float(match[4])
        except ValueError:
            raise DriveError(f"{path}: can't read '{line}'") from None
        if not 0 < volts < 10:
            raise DriveError(f"{path}: drive {volts} V is out of range")
        found[(match[1], f"{match[2]}p{match[3]}")] = volts
    return found


def drive(path, corner, supply):
    found = table(path)
    if (corner, key(supply)) not in found:
        raise DriveError(f"{path} has no drive for {corner} at {supply} V")
    return found[(corner, key(supply))]
