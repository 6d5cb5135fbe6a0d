import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_raw(path):
    """One plot of an ngspice ascii raw file, as a dict of numpy arrays."""
    text = Path(path).read_text()
    return parse_raw(text)


def parse_raw(text):
    lines = text.splitlines()
    header = {}
    position = 0
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, _, value = lines[position].partition(":")
        header[key.strip()] = value.strip()
        position += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"]
    except (KeyError, ValueError) as error:
        raise MeasureError(f"raw header incomplete: {error}") from None
    if position == len(lines) or count < 1 or points < 1:
        raise MeasureError("raw file holds no data")

    names = []
    for line in lines[position + 1:position + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise MeasureError(f"bad variable line: {line!r}")
        names.append(fields[1])
    position += 1 + count
    if len(names) != count or position >= len(lines) or lines[position].strip() != "Values:":
        raise MeasureError("raw variable list is cut short")

    complex_values = "complex" in flags
    tokens = " ".join(lines[position + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"raw file has {len(tokens)} fields, expected {points * (count + 1)}")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if [int(index) for index in table[:, 0]] != list(range(points)):
        raise MeasureError("raw point indices out of order")

    data = {}
    for column, name in enumerate(names, start=1):
        if complex_values:
            pairs = [value.split(",") for value in table[:, column]]
            if any(len(pair) != 2 for pair in pairs):
                raise MeasureError(f"bad complex value in {name}")
            values = np.array([complex(float(re), float(im)) for re, im in pairs])
        else:
            values = table[:, column].astype(float)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"non-finite value in {name}")
        data[name] = values
    return data


def vector(data, name):
    if name not in data:
        raise MeasureError(f"no vector {name}")
    return data[name]


def gm_over_id(vgs, current):
    """gm/ID by central differences of ln(ID) over a Vgs sweep (1/V).

    Differences of the logarithm are exact for an exponential, so weak
    inversion needs no finer step than strong inversion.
    """
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise MeasureError("gm/id needs matching sweeps of three points or more")
    if np.any(np.diff(vgs) <= 0):
        raise MeasureError("gm/id needs a rising Vgs sweep")
    if np.any(current <= 0):
        raise MeasureError("gm/id needs a positive drain current throughout")
    return np.gradient(np.log(current), vgs)


def at_gm_id(gm_id, target, columns):
    """Columns interpolated where gm/ID first falls through target above its peak."""
    gm_id = np.asarray(gm_id, dtype=float)
    peak = int(np.argmax(gm_id))
    below = np.nonzero(gm_id[peak:] < target)[0]
    if gm_id[peak] < target or below.size == 0:
        raise MeasureError(f"gm/id never falls through {target:g}")
    index = peak + int(below[0])
    fraction = (gm_id[index - 1] - target) / (gm_id[index - 1] - gm_id[index])
    result = {}
    for name, values in columns.items():
        values = np.asarray(values, dtype=float)
        if values.shape != gm_id.shape:
            raise MeasureError(f"column {name} does not match the sweep")
        result[name] = float(values[index - 1] + fraction * (values[index] - values[index - 1]))
    return result


def crossing_time(time, signal, level, rising, after=-math.inf, before=math.inf):
    """First time after `after` at which signal crosses level in the given sense."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("crossing needs matching waveforms")
    above = signal >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if crossing > after:
            if crossing >= before:
                break
            return float(crossing)
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} between {after:g} and {before:g}")


def edge_time(time, signal, low, high, rising, after=-math.inf, before=math.inf):
    """Time from low to high for a rising edge, or from high to low for a falling one."""
    if not low < high:
        raise MeasureError("edge levels must rise from low to high")
    if rising:
        start = crossing_time(time, signal, low, True, after, before)
        end = crossing_time(time, signal, high, True, start, before)
    else:
        start = crossing_time(time, signal, high, False, after, before)
        end = crossing_time(time, signal, low, False, start, before)
    return end - start


def stage_delays(time, stage_in, stage_out, vdd, after, period):
    """Delays (50% to 50%) and 10-90% edges of an inverting stage, in seconds.

    The input rises after `after` and falls half a period later; the output
    must answer each input edge before the next one.
    """
    half = vdd / 2
    in_rise = crossing_time(time, stage_in, half, True, after)
    in_fall = crossing_time(time, stage_in, half, False, in_rise)
    if not 0.4 * period < in_fall - in_rise < 0.6 * period:
        raise MeasureError("input edges are not half a period apart")
    out_fall = crossing_time(time, stage_out, half, False, in_rise, in_fall)
    out_rise = crossing_time(time, stage_out, half, True, in_fall, in_rise + period)
    return {
        "fall_delay": out_fall - in_rise,
        "rise_delay": out_rise - in_fall,
        "fall_edge": edge_time(time, stage_out, 0.1 * vdd, 0.9 * vdd, False, in_rise, in_fall),
        "rise_edge": edge_time(time, stage_out, 0.1 * vdd, 0.9 * vdd, True, in_fall, in_rise + period),
    }


def on_resistance(voltage, current):
    """V/I of a conducting switch; voltage and current must agree in sign."""
    voltage = float(voltage)
    current = float(current)
    if not (math.isfinite(voltage) and math.isfinite(current)):
        raise MeasureError("on-resistance needs finite values")
    if voltage == 0 or current == 0 or (voltage > 0) != (current > 0):
        raise MeasureError(f"{current:g} A at {voltage:g} V is no conducting switch")
    return voltage / current


def capacitance(current, frequency, amplitude=1.0):
    """Capacitance from the ac current into a node driven by an ac source."""
    current = complex(current)
    if frequency <= 0 or amplitude == 0:
        raise MeasureError("capacitance needs a frequency and an amplitude")
    value = current.imag / (2 * math.pi * frequency * amplitude)
    if value <= 0:
        raise MeasureError(f"{current} A is no capacitive current")
    return value


def charge(time, current, after=-math.inf, before=math.inf):
    """Integral of current over the window, in coulombs."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("charge needs a rising time axis with matching current")
    window = (time >= after) & (time <= before)
    if np.count_nonzero(window) < 2:
        raise MeasureError("charge window holds fewer than two points")
    t = time[window]
    i = current[window]
    return float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)


def worst(rows, key):
    """The row with the largest value of key."""
    rows = list(rows)
    if not rows:
        raise MeasureError("nothing to pick from")
    return max(rows, key=lambda row: row[key])


def balanced_ratio(ratios, rise, fall):
    """Width ratio at which rise and fall delays are equal, by interpolation."""
    ratios = np.asarray(ratios, dtype=float)
    difference = np.asarray(rise, dtype=float) - np.asarray(fall, dtype=float)
    if ratios.shape != difference.shape or ratios.size < 2 or np.any(np.diff(ratios) <= 0):
        raise MeasureError("ratios must rise, with one rise and fall delay each")
    for index in range(ratios.size - 1):
        d0, d1 = difference[index], difference[index + 1]
        if d0 == 0:
            return float(ratios[index])
        if (d0 > 0) != (d1 > 0) or d1 == 0:
            return float(ratios[index] + d0 * (ratios[index + 1] - ratios[index]) / (d0 - d1))
    raise MeasureError("rise and fall delays do not meet over the ratios tried")
