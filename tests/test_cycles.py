import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import drives  # noqa: E402

FREQUENCY = 1e6
OMEGA = 2 * math.pi * FREQUENCY


def synthetic(cycles_count=14, reverse=None, extra_pulse_cycle=None, rail=2.5, input_peak=None):
    """A rectifier run with a known answer: 3 V tank, a constant rail, half-sine drain pulses."""
    time = numpy.linspace(0, cycles_count / FREQUENCY, cycles_count * 2000 + 1)
    phase = (time * FREQUENCY) % 1.0
    differential = 3.0 * numpy.sin(OMEGA * time)
    input_peak = input_peak if input_peak is not None else 2 * 0.03125 / 3.0
    table = {
        "time": time,
        "ac1": numpy.maximum(differential, 0) + 0.0,
        "ac2": numpy.maximum(-differential, 0) + 0.0,
        "vout": numpy.full_like(time, rail),
        "input_current": input_peak * numpy.sin(OMEGA * time),
        "coil_voltage": numpy.full_like(time, 2.35),
        "ready": numpy.full_like(time, rail),
        "inductance": 4.7e-6,
        # the coil current ends side 1's conduction at 0.31 of the cycle and side 2's at 0.81
        "coil_current": 0.05 * numpy.sin(OMEGA * time - 2 * math.pi * 0.31 + math.pi),
    }
    # drain 1 conducts from 0.2 to 0.3 of each cycle, drain 2 from 0.7 to 0.8
    for side, begin in (("1", 0.2), ("2", 0.7)):
        inside = (phase >= begin) & (phase < begin + 0.1)
        drain = numpy.where(inside, 0.1 * numpy.sin(math.pi * (phase - begin) / 0.1), 0.0)
        gate = numpy.where(inside, 0.0, rail)
        table["drain" + side] = drain
        table["gate" + side] = gate
    if reverse is not None:
        # a reverse tail after drain 1 in chosen cycles, a known share of the cycle's forward charge
        for index, share in reverse.items():
            tail = (time * FREQUENCY >= index + 0.3) & (time * FREQUENCY < index + 0.35)
            forward = 2 * 0.1 * 0.1e-6 / math.pi
            table["drain1"] = numpy.where(tail, -share * 2 * forward / 0.05e-6, table["drain1"])
    if extra_pulse_cycle is not None:
        blip = (time * FREQUENCY >= extra_pulse_cycle + 0.4) & (time * FREQUENCY < extra_pulse_cycle + 0.45)
        table["gate1"] = numpy.where(blip, 0.0, table["gate1"])
    return table


def test_crossings_take_the_asked_direction():
    time = numpy.linspace(0, 2e-6, 20001)
    signal = numpy.sin(OMEGA * time)
    up = cycles.crossings(time, signal, 0.5, rising=True)
    down = cycles.crossings(time, signal, 0.5, rising=False)
    assert up[0] == pytest.approx(1 / 12 * 1e-6, abs=1e-10)
    assert down[0] == pytest.approx(5 / 12 * 1e-6, abs=1e-10)


def test_oriented_current_takes_the_sign_of_the_drop():
    magnitude = numpy.array([0.02, 0.02, 0.0, 0.03])
    drain = numpy.array([3.0, 2.4, 2.5, 2.45])
    source = numpy.full(4, 2.5)
    assert list(cycles.oriented(magnitude, drain, source)) == pytest.approx([0.02, -0.02, 0.0, -0.03])
    assert list(cycles.oriented(-magnitude, drain, source)) == pytest.approx([0.02, -0.02, 0.0, -0.03])


def test_integral_of_a_ramp():
    time = numpy.linspace(0, 1, 11)
    assert cycles.integral(time, 2 * time, 0.25, 0.75) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(cycles.MeasureError):
        cycles.integral(time, time, 0.5, 1.5)


def test_efficiency_of_a_known_run():
    figures = cycles.efficiency(synthetic(), 250.0, 220e-9, 2.5)
    # 25 mW into the load from 31.25 mW at the tank
    assert figures["eff_pct"] == pytest.approx(80.0, abs=0.2)
    assert figures["pin_mw"] == pytest.approx(31.25, rel=0.01)
    assert figures["reverse_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pulses_per_cycle"] == 1
    assert figures["rail_v"] == pytest.approx(2.5)
    assert figures["slope_ma_ns"] == pytest.approx(2.35 / 4.7e-6 * 1e-6, rel=1e-6)


def test_efficiency_counts_stored_energy():
    table = synthetic()
    table["vout"] = 2.5 + 0.01 * table["time"] / table["time"][-1]
    figures = cycles.efficiency(table, 250.0, 220e-9, 2.5)
    # the window's 10 cycles see the rail rise by 10/14 of 10 mV; the load's power alone is about
    # 25.2 mW and the capacitor's gain of 0.5 * 220 nF * ((2.5 + dv)^2 - 2.5^2) adds 0.39 mW
    start = figures["window_us"] * 1e-6
    stop = start + 10e-6
    rail_at = lambda moment: 2.5 + 0.01 * moment / table["time"][-1]
    delivered = cycles.integral(table["time"], table["vout"] ** 2 / 250.0, start, stop)
    stored = 0.5 * 220e-9 * (rail_at(stop) ** 2 - rail_at(start) ** 2)
    assert stored / (stop - start) == pytest.approx(0.393e-3, rel=0.01)
    assert figures["pout_mw"] == pytest.approx(1e3 * (delivered + stored) / (stop - start), abs=0.02)
    assert figures["eff_pct"] == pytest.approx(100 * figures["pout_mw"] / figures["pin_mw"], rel=1e-6)


def test_turn_off_margin_and_drop_slopes_of_a_known_run():
    figures = cycles.efficiency(synthetic(), 250.0, 220e-9, 2.5)
    # each gate rises at 0.3 or 0.8 of the cycle, 10 ns before the coil current's zero
    assert figures["margin_ns"] == pytest.approx(10.0, abs=0.5)
    # the drop 3 sin(wt) - 2.5 over 30 ns ending 5 ns before the gate leaves its low level
    end = 0.3e-6 - cycles.FALL_GUARD
    drop = lambda moment: 3.0 * math.sin(OMEGA * moment) - 2.5
    fall = (drop(end - cycles.FALL_SPAN) - drop(end)) / cycles.FALL_SPAN
    assert figures["turnoff_fall_v_us"] == pytest.approx(1e-6 * fall, rel=0.02)
    assert 4.3 < figures["turnoff_fall_v_us"] < 5.3
    # from the drop's zero at asin(2.5/3) to the gate's fall at 0.2 of the cycle
    begin = math.asin(2.5 / 3.0) / OMEGA
    rise = drop(0.2e-6) / (0.2e-6 - begin)
    assert figures["turnon_rise_v_us"] == pytest.approx(1e-6 * rise, rel=0.02)


def test_late_turn_off_gives_a_negative_margin():
    table = synthetic()
    table["coil_current"] = 0.05 * numpy.sin(OMEGA * table["time"] - 2 * math.pi * 0.29 + math.pi)
    figures = cycles.efficiency(table, 250.0, 220e-9, 2.5)
    assert figures["margin_ns"] == pytest.approx(-10.0, abs=0.5)


@pytest.mark.parametrize("early, late", [(0.31, 0.305), (0.305, 0.31)])
def test_margin_takes_the_worst_turn_off_in_either_order(early, late):
    table = synthetic()
    # side 1 ends at one phase and side 2 half a cycle after the other
    first = 0.05 * numpy.sin(OMEGA * table["time"] - 2 * math.pi * early + math.pi)
    second = 0.05 * numpy.sin(OMEGA * table["time"] - 2 * math.pi * late + math.pi)
    phase = (table["time"] * FREQUENCY) % 1.0
    table["coil_current"] = numpy.where((phase > 0.05) & (phase < 0.55), first, second)
    figures = cycles.efficiency(table, 250.0, 220e-9, 2.5)
    assert figures["margin_ns"] == pytest.approx(5.0, abs=0.5)


def test_turn_off_margin_needs_the_coil_zero():
    time = numpy.linspace(0, 2e-6, 4001)
    with pytest.raises(cycles.MeasureError):
        cycles.turn_off_margin(time, numpy.full_like(time, 0.01), "1", 1e-6)


def test_drop_slopes_need_their_span():
    time = numpy.linspace(0, 1e-6, 2001)
    gate = numpy.where(time < 10e-9, 0.0, 2.5)
    with pytest.raises(cycles.MeasureError):
        cycles.turn_off_fall(time, -time * 1e6, gate, 2.5, 11e-9)
    # a drop that never rises through zero ahead of the turn-on
    gate = numpy.where(time < 0.5e-6, 2.5, 0.0)
    with pytest.raises(cycles.MeasureError):
        cycles.turn_on_rise(time, numpy.full_like(time, -0.1), gate, 2.5, 0.5e-6)


def test_window_opens_after_ready():
    table = synthetic(cycles_count=16)
    table["ready"] = numpy.where(table["time"] < 3.5e-6, 0.0, 2.5)
    figures = cycles.efficiency(table, 250.0, 220e-9, 2.5)
    assert figures["ready_us"] == pytest.approx(3.5, abs=0.01)
    assert figures["window_us"] == pytest.approx(4.0, abs=0.01)
    table["ready"] = numpy.zeros_like(table["time"])
    with pytest.raises(cycles.MeasureError):
        cycles.efficiency(table, 250.0, 220e-9, 2.5)


def test_efficiency_refuses_a_reversed_probe():
    with pytest.raises(cycles.MeasureError):
        cycles.efficiency(synthetic(input_peak=-2 * 0.03125 / 3.0), 250.0, 220e-9, 2.5)


def test_efficiency_refuses_a_rail_off_its_point():
    with pytest.raises(cycles.MeasureError):
        cycles.efficiency(synthetic(rail=2.6), 250.0, 220e-9, 2.5)


def test_reverse_charge_takes_the_worst_cycle_in_either_order():
    low_then_high = cycles.efficiency(synthetic(reverse={3: 0.01, 6: 0.04}), 250.0, 220e-9, 2.5)
    high_then_low = cycles.efficiency(synthetic(reverse={3: 0.04, 6: 0.01}), 250.0, 220e-9, 2.5)
    # each tail carries its share of both drains' forward charge in that cycle
    assert low_then_high["reverse_pct"] == pytest.approx(4.0, rel=0.02)
    assert high_then_low["reverse_pct"] == pytest.approx(low_then_high["reverse_pct"], rel=1e-6)


def test_a_second_pulse_is_counted():
    figures = cycles.efficiency(synthetic(extra_pulse_cycle=5), 250.0, 220e-9, 2.5)
    assert figures["pulses_per_cycle"] == 2


def test_farthest_from_one_in_either_order():
    assert cycles.farthest_from_one([1, 0, 1]) == 0
    assert cycles.farthest_from_one([1, 2, 0]) == 2
    assert cycles.farthest_from_one([0, 2, 1]) == 2
    assert cycles.farthest_from_one([1, 1, 3, 0]) == 3
    with pytest.raises(cycles.MeasureError):
        cycles.farthest_from_one([])


def test_cycle_means_of_a_known_signal():
    time = numpy.linspace(0, 3e-6, 30001)
    signal = 2.5 + numpy.sin(OMEGA * time) + 0.1 * (time > 2e-6)
    means = cycles.cycle_means(time, signal, numpy.array([0, 1e-6, 2e-6, 3e-6]))
    assert list(means) == pytest.approx([2.5, 2.5, 2.6], abs=1e-4)


def test_window_waits_for_the_rail_to_settle():
    means = [2.0, 2.1, 2.15, 2.1505, 2.151] + [2.151] * 12
    edges = numpy.arange(len(means) + 1) * 1e-6
    assert cycles.settled_window(edges, means, 1e-3, 10) == (3, 13)
    with pytest.raises(cycles.MeasureError):
        cycles.settled_window(edges, means[:8], 1e-3, 10)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a) i(b)\n0 1 2\n1e-9 1.5 2.5\n2e-9 2 3\n")
    table = cycles.read_table(good, ["v(a)", "i(b)"])
    assert list(table["i(b)"]) == [2, 2.5, 3]
    with pytest.raises(cycles.MeasureError):
        cycles.read_table(good, ["v(c)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 x\n")
    with pytest.raises(cycles.MeasureError):
        cycles.read_table(garbled, ["v(a)"])
    with pytest.raises(cycles.MeasureError):
        cycles.read_table(tmp_path / "missing.txt", ["v(a)"])


def test_drive_table(tmp_path):
    path = tmp_path / "drives.spice"
    path.write_text("* found by a search\n.param drive_tt_2p5 = 0.81\n.param drive_ss_cold_3p6 = 0.93\n"
                    ".param weak_drive = {drive_tt_2p5}\n")
    assert drives.drive(path, "ss_cold", 3.6) == pytest.approx(0.93)
    assert drives.drive(path, "tt", "2.5") == pytest.approx(0.81)
    assert drives.key(2.5) == "2p5" and drives.key(3.60) == "3p6" and drives.key(3) == "3p0"
    with pytest.raises(drives.DriveError):
        drives.drive(path, "ss_cold", 2.5)
    path.write_text(".param drive_tt_2p5 = abc\n")
    with pytest.raises(drives.DriveError):
        drives.drive(path, "tt", 2.5)
    path.write_text(".param drive_tt_2p5 = -0.8\n")
    with pytest.raises(drives.DriveError):
        drives.drive(path, "tt", 2.5)
    with pytest.raises(drives.DriveError):
        drives.drive(tmp_path / "none.spice", "tt", 2.5)
