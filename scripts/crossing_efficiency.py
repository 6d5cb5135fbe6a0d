import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drives  # noqa: E402
import efficiency  # noqa: E402

# CROSSING_DRIVES names another file; make crossings points it at a missing one to set up a search
DRIVES = Path(os.environ.get("CROSSING_DRIVES", ROOT / "tests/cases/crossing_drives.spice"))


def main():
    """The efficiency bench at a crossing, with the drive from the crossings' own file."""
    lookup = drives.drive
    drives.drive = lambda _path, corner, supply: lookup(DRIVES, corner, supply)
    efficiency.main()


if __name__ == "__main__":
    main()
