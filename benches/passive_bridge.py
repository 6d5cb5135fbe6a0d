import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cycles  # noqa: E402

CAPACITANCE = 220e-9
LOAD_OHM = 250.0
NAMES = ["v(ac1)", "v(ac2)", "v(vout)", "i(vprobe)"]


def measure(table, load_ohm=LOAD_OHM, capacitance=CAPACITANCE, drift_limit=1e-3, length=10):
    """Settled rail and efficiency over the last whole cycles of a run, with the efficiency bench's definitions."""
    time, rail = table["time"], table["v(vout)"]
    differential = table["v(ac1)"] - table["v(ac2)"]
    edges = cycles.cycle_edges(time, differential)
    if len(edges) < length + 1:
        raise cycles.MeasureError(f"the run holds {len(edges) - 1} whole cycles, fewer than {length}")
    means = cycles.cycle_means(time, rail, edges)
    first, last = len(means) - length, len(means)
    drift = (means[last - 1] - means[first]) / (length - 1)
    if abs(drift) >= drift_limit:
        raise cycles.MeasureError(f"the rail still moves {drift * 1e3:.3f} mV a cycle at the end of the run")
    start, stop = edges[first], edges[last]
    given, taken = cycles.window_energy(time, rail, differential, table["i(vprobe)"], start, stop, load_ohm, capacitance)
    inside = (time >= start) & (time <= stop)
    return {
        "rail_v": cycles.integral(time, rail, start, stop) / (stop - start),
        "eff_pct": 100.0 * given / taken,
        "pout_mw": 1e3 * given / (stop - start),
        "pin_mw": 1e3 * taken / (stop - start),
        "drift_mv": 1e3 * drift,
        "first_cycle_v": float(means[0]),
        "tank_peak_v": float(numpy.max(numpy.abs(differential[inside]))),
        "peak_ma": 1e3 * float(numpy.max(numpy.abs(table["i(vprobe)"][inside]))),
        "window_us": 1e6 * start,
    }


def main():
    data = Path(os.environ["SIGNOFF_DIR"]) / "passive_bridge.txt"
    try:
        figures = measure(cycles.read_table(data, NAMES))
    except cycles.MeasureError as error:
        sys.exit(f"no value: {error}")
    for name, value in figures.items():
        print(f"{name} = {cycles.check_number(name, value):.6g}")


if __name__ == "__main__":
    main()
