import math

import numpy


FALL_SPAN = 10e-9
FALL_GUARD = 4e-9


class MeasureError(Exception):
    pass


def read_rows(path):
    """Header and rows of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = numpy.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path} has no time column")
    return header, rows


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    header, rows = read_rows(path)
    if rows.shape[0] < 3 or rows.shape[1] != len(header):
        raise MeasureError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns for {len(header)} names")
    if not numpy.all(numpy.isfinite(rows)) or numpy.any(numpy.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a value that is not a number, or time that does not rise")
    table = {"time": rows[:, 0]}
    lower = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path} has no column {name}")
        table[name] = rows[:, lower.index(name.lower())]
    return table


def crossings(time, signal, level, rising=True):
    """Times at which the signal passes the level in one direction, interpolated."""
    above = signal >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    left, right = signal[index], signal[index + 1]
    return time[index] + (level - left) / (right - left) * (time[index + 1] - time[index])


def integral(time, signal, start, stop):
    """Trapezoidal integral of a sampled signal from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, signal)
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(points)))


def value_at(time, signal, moment):
    return float(numpy.interp(moment, time, signal))


def cycle_edges(time, differential):
    """Rising zero crossings of the tank voltage, one at the start of each whole cycle."""
    edges = crossings(time, differential, 0.0, rising=True)
    if len(edges) < 2:
        raise MeasureError("the tank voltage crosses zero upward fewer than twice")
    return edges


def cycle_means(time, signal, edges):
    """Mean of the signal over each whole cycle between successive edges."""
    return numpy.array([integral(time, signal, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])])


def settled_window(edges, means, drift_limit, length, opens=0.0):
    """First run of length cycles that opens after opens, once the mean rail moves less than drift_limit in a cycle."""
    for index in range(1, len(means)):
        if edges[index] < opens:
            continue
        if abs(means[index] - means[index - 1]) < drift_limit:
            if index + length > len(means):
                break
            return index, index + length
    raise MeasureError(f"the rail never settles to {drift_limit * 1e3:g} mV a cycle with {length} cycles left to measure")


def oriented(magnitude, drain, source):
    """Channel current from drain to source, from the magnitude that ngspice reports for a bsim device.

    The model reports its current in the orientation it picks for itself, always from the terminal
    at the higher potential, so a pmos conducting from source to drain shows a positive current too.
    """
    return numpy.sign(drain - source) * numpy.abs(magnitude)


def split_charge(time, current, start, stop):
    """Charge carried forward (current above zero) and back (below zero) between start and stop."""
    forward = integral(time, numpy.maximum(current, 0.0), start, stop)
    reverse = integral(time, numpy.maximum(-current, 0.0), start, stop)
    return forward, reverse


def pulses(time, gate, level, start, stop):
    """On-pulses of a pmos gate: falling passes of the level between start and stop."""
    falls = crossings(time, gate, level, rising=False)
    return int(numpy.count_nonzero((falls >= start) & (falls < stop)))


def farthest_from_one(counts):
    """The pulse count that departs most from one; the larger where two depart equally."""
    if not counts:
        raise MeasureError("no pulse counts")
    return max(counts, key=lambda count: (abs(count - 1), count))


def turn_off_margin(time, coil_current, side, moment):
    """Time from a gate's turn-off to the coil current's zero that ends its side's conduction.

    The coil current flows into ac1, so side 1 conducts while it is positive and side 2 while it is
    negative; the zero nearest the turn-off counts, and the margin is negative where the gate is late.
    """
    zeros = crossings(time, coil_current, 0.0, rising=(side == "2"))
    if not len(zeros):
        raise MeasureError(f"the coil current never ends the conduction of side {side}")
    return float(zeros[numpy.argmin(numpy.abs(zeros - moment))] - moment)


def turn_off_fall(time, drop, gate, supply, moment, span=FALL_SPAN, guard=FALL_GUARD):
    """Fall rate of the drop over span, ending guard before the gate leaves its low level at a turn-off.

    The guard keeps out the step that the gate's own edge couples into the drain.
    """
    leaving = crossings(time, gate, 0.1 * supply, rising=True)
    leaving = leaving[leaving <= moment]
    if not len(leaving) or leaving[-1] - guard - span < time[0]:
        raise MeasureError(f"no span of conduction before the turn-off at {moment * 1e6:.3f} us")
    end = leaving[-1] - guard
    return (value_at(time, drop, end - span) - value_at(time, drop, end)) / span


def turn_on_rise(time, drop, gate, supply, moment):
    """Rise rate of the drop from the rail up to where the gate leaves its high level, at a turn-on at moment."""
    leaving = crossings(time, gate, 0.9 * supply, rising=False)
    leaving = leaving[leaving <= moment]
    passing = crossings(time, drop, 0.0, rising=True)
    if not len(leaving) or not len(passing[passing < leaving[-1]]):
        raise MeasureError(f"the drop does not rise through zero before the turn-on at {moment * 1e6:.3f} us")
    end = leaving[-1]
    begin = passing[passing < end][-1]
    return (value_at(time, drop, end) - value_at(time, drop, begin)) / (end - begin)


def window_energy(time, rail, differential, input_current, start, stop, load_ohm, capacitance):
    """Energy given to the load and the output capacitor, and energy taken from the pickup, from start to stop."""
    delivered = integral(time, rail * rail / load_ohm, start, stop)
    stored = 0.5 * capacitance * (value_at(time, rail, stop) ** 2 - value_at(time, rail, start) ** 2)
    taken = integral(time, differential * input_current, start, stop)
    if taken <= 0:
        raise MeasureError("the pickup delivers no power in the window")
    return delivered + stored, taken


def efficiency(table, load_ohm, capacitance, supply, drift_limit=1e-3, length=10, tolerance=0.02):
    """Figures of a precharged rectifier run: efficiency, reverse charge, pulses and the state at turn-off."""
    time = table["time"]
    rail = table["vout"]
    differential = table["ac1"] - table["ac2"]
    edges = cycle_edges(time, differential)
    means = cycle_means(time, rail, edges)
    ready = crossings(time, table["ready"] - 0.5 * rail, 0.0, rising=True)
    if table["ready"][0] < 0.5 * rail[0] and not len(ready):
        raise MeasureError("ready never rises")
    ready_time = ready[0] if table["ready"][0] < 0.5 * rail[0] else time[0]
    first, last = settled_window(edges, means, drift_limit, length, opens=ready_time)
    start, stop = edges[first], edges[last]
    window_rail = integral(time, rail, start, stop) / (stop - start)
    if abs(window_rail - supply) > tolerance * supply:
        raise MeasureError(f"the window's mean rail {window_rail:.4f} V lies more than {tolerance:.0%} from {supply:g} V")

    given, taken = window_energy(time, rail, differential, table["input_current"], start, stop, load_ohm, capacitance)

    reverse_worst, counts = 0.0, []
    for a, b in zip(edges[first:last], edges[first + 1:last + 1]):
        forward, reverse = 0.0, 0.0
        for side in ("1", "2"):
            more, back = split_charge(time, table["drain" + side], a, b)
            forward, reverse = forward + more, reverse + back
            counts.append(pulses(time, table["gate" + side], 0.5 * supply, a, b))
        if forward <= 0:
            raise MeasureError(f"no forward charge in the cycle from {a * 1e6:.3f} us")
        reverse_worst = max(reverse_worst, reverse / forward)

    turn_off_current, drop_after, slopes, margins, falls, rises_on = [], [], [], [], [], []
    for side in ("1", "2"):
        gate = table["gate" + side]
        drop = table["ac" + side] - rail
        rises = crossings(time, gate, 0.5 * supply, rising=True)
        for moment in rises[(rises >= start) & (rises < stop)]:
            turn_off_current.append(value_at(time, table["drain" + side], moment))
            slopes.append(abs(value_at(time, table["coil_voltage"], moment)) / table["inductance"])
            following = edges[edges > moment]
            end = min(following[0] if len(following) else stop, moment + 0.5e-6)
            inside = (time >= moment) & (time <= end)
            drop_after.append(float(drop[inside].max()) if numpy.any(inside) else value_at(time, drop, moment))
            margins.append(turn_off_margin(time, table["coil_current"], side, moment))
            falls.append(turn_off_fall(time, drop, gate, supply, moment))
        for moment in crossings(time, gate, 0.5 * supply, rising=False):
            if start <= moment < stop:
                rises_on.append(turn_on_rise(time, drop, gate, supply, moment))
    if not turn_off_current:
        raise MeasureError("no pmos turns off in the window")
    if not rises_on:
        raise MeasureError("no pmos turns on in the window")

    return {
        "eff_pct": 100.0 * given / taken,
        "reverse_pct": 100.0 * reverse_worst,
        "pulses_per_cycle": farthest_from_one(counts),
        "rail_v": window_rail,
        "drift_mv": 1e3 * (means[last - 1] - means[first]) / (length - 1),
        "window_us": 1e6 * start,
        "ready_us": 1e6 * ready_time,
        "pout_mw": 1e3 * given / (stop - start),
        "pin_mw": 1e3 * taken / (stop - start),
        "off_current_ma": 1e3 * max(turn_off_current),
        "drop_after_mv": 1e3 * max(drop_after),
        "slope_ma_ns": 1e-6 * float(numpy.mean(slopes)),
        "margin_ns": 1e9 * min(margins),
        "turnoff_fall_v_us": 1e-6 * float(numpy.mean(falls)),
        "turnon_rise_v_us": 1e-6 * float(numpy.mean(rises_on)),
    }


def check_number(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
