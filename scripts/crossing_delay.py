import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delay  # noqa: E402

SLOPES = Path(os.environ.get("CROSSING_SLOPES", ROOT / "tests/cases/crossing_slopes.spice"))


def main():
    """The core's delay bench at a crossing, with the drop slopes of that crossing's efficiency run."""
    delay.SLOPES = SLOPES
    delay.main()


if __name__ == "__main__":
    main()
