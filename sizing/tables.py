#!/usr/bin/env python3
import argparse
import csv
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import decks, measure
from sizing.kit import CORNERS, NFET, PFET

COMMAND = "python3 sizing/tables.py --out build/tables --jobs 2"
GM_ID_LEVELS = [5, 10, 15]
BALANCE_RATIOS = [2, 2.5, 3, 3.5, 4, 4.5]
BALANCE_WIDTH = 10
BALANCE_FANOUT = 4
FAILURE = re.compile(r"error|abort|too small|singular", re.I)


class RunError(RuntimeError):
    pass


def simulate(out, name, deck, outputs):
    folder = out / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    text = (folder / "run.log").read_text(errors="replace")
    flagged = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or flagged:
        detail = flagged[0] if flagged else f"exit code {result.returncode}"
        raise RunError(f"{name}: ngspice failed ({detail}), see {folder / 'run.log'}")
    data = {}
    for output in outputs:
        path = folder / output
        if not path.is_file():
            raise RunError(f"{name}: ngspice wrote no {output}")
        try:
            data[output] = measure.read_raw(path)
        except measure.MeasureError as error:
            raise RunError(f"{name}: {output}: {error}") from None
    return data


def gmid_table(out, corner, device):
    """gm/ID tables of one device type at one corner.

    gm is taken by differences of the DC sweep at the terminals, so it
    includes the source resistance. gds and Cgg are the model's operating
    point values, because a drain step small enough for gds sits at the
    solver's tolerance. The model's cgg leaves out the overlap, so cgso and
    cgdo are added back (the sum matched an ac probe of the gate within 1%
    at tt).
    """
    model = NFET if device == "nfet" else PFET
    sign = 1 if device == "nfet" else -1
    data = simulate(out, f"gmid_{device}_{corner}", decks.gmid_deck(corner, device), ["gmid.raw"])
    sweep = data["gmid.raw"]
    vgs = sign * measure.vector(sweep, "v(v-sweep)")

    rows = []
    for length in decks.LENGTHS:
        tag = decks.length_tag(length)
        current = -sign * measure.vector(sweep, f"i(vdrain_{tag})")
        operating = {
            parameter: measure.vector(sweep, decks.device_vector(tag, model, parameter))
            for parameter in ["gm", "gds", "cgg", "cgso", "cgdo"]
        }
        gm_id = measure.gm_over_id(vgs, current)
        gm = gm_id * current

        conducting = current > 1e-9 * decks.GMID_WIDTH
        agreement = gm[conducting] / operating["gm"][conducting]
        if not np.all(np.abs(agreement - 1) < 0.1):
            raise RunError(f"gmid_{device}_{corner}: swept gm departs from the model's gm at l = {length}")

        gate = operating["cgg"] + operating["cgso"] + operating["cgdo"]
        if np.any(gate <= 0) or np.any(operating["gds"] <= 0):
            raise RunError(f"gmid_{device}_{corner}: non-positive cgg or gds at l = {length}")
        for index in range(vgs.size):
            rows.append({
                "corner": corner,
                "device": device,
                "l_um": length,
                "vgs_v": round(float(vgs[index]), 4),
                "id_a_per_um": float(current[index]) / decks.GMID_WIDTH,
                "gm_id_per_v": float(gm_id[index]),
                "gm_gds": float(gm[index] / operating["gds"][index]),
                "ft_hz": float(gm[index] / (2 * math.pi * gate[index])),
            })
    return rows


def gmid_levels(rows):
    summary = []
    groups = {}
    for row in rows:
        groups.setdefault((row["device"], row["l_um"], row["corner"]), []).append(row)
    for (device, length, corner), group in groups.items():
        columns = {name: [row[name] for row in group] for name in ["vgs_v", "id_a_per_um", "gm_gds", "ft_hz"]}
        gm_id = [row["gm_id_per_v"] for row in group]
        for level in GM_ID_LEVELS:
            point = measure.at_gm_id(gm_id, level, columns)
            summary.append({
                "device": device,
                "l_um": length,
                "corner": corner,
                "gm_id_per_v": level,
                "vgs_v": f"{point['vgs_v']:.3f}",
                "id_ua_per_um": f"{point['id_a_per_um'] * 1e6:.4g}",
                "gm_gds": f"{point['gm_gds']:.3g}",
                "ft_ghz": f"{point['ft_hz'] * 1e-9:.3g}",
            })
    return summary


def delay_rows(out, corner, name, chains):
    vdd = CORNERS[corner]["vdd"]
    data = simulate(out, name, decks.delay_deck(corner, chains), ["delay.raw"])
    wave = data["delay.raw"]
    time_axis = measure.vector(wave, "time")
    rows = []
    for tag, wn, wp, fanout in chains:
        try:
            result = measure.stage_delays(
                time_axis,
                measure.vector(wave, f"v(in_{tag})"),
                measure.vector(wave, f"v(out_{tag})"),
                vdd,
                after=decks.PERIOD,
                period=decks.PERIOD,
            )
        except measure.MeasureError as error:
            raise RunError(f"{name}, {tag}: {error}") from None
        worst_delay = measure.worst(
            [{"edge": "rise", "delay": result["rise_delay"]}, {"edge": "fall", "delay": result["fall_delay"]}],
            "delay",
        )
        rows.append({
            "corner": corner,
            "vdd_v": vdd,
            "wn_um": wn,
            "wp_um": f"{wp:g}",
            "fanout": fanout,
            "rise_delay_ps": round(result["rise_delay"] * 1e12, 1),
            "fall_delay_ps": round(result["fall_delay"] * 1e12, 1),
            "rise_edge_ps": round(result["rise_edge"] * 1e12, 1),
            "fall_edge_ps": round(result["fall_edge"] * 1e12, 1),
            "slower_edge": worst_delay["edge"],
        })
    return rows


def balance(out):
    chains = [
        (f"ratio{index}", BALANCE_WIDTH, BALANCE_WIDTH * ratio, BALANCE_FANOUT)
        for index, ratio in enumerate(BALANCE_RATIOS)
    ]
    rows = delay_rows(out, "tt", "balance_tt", chains)
    ratio = measure.balanced_ratio(
        BALANCE_RATIOS, [row["rise_delay_ps"] for row in rows], [row["fall_delay_ps"] for row in rows]
    )
    return rows, round(ratio, 1)


def delay_table(out, corner, wn, ratio):
    chains = [(f"fo{fanout}", wn, wn * ratio, fanout) for fanout in decks.FANOUTS]
    return delay_rows(out, corner, f"delay_{corner}_wn{wn}", chains)


def ron_table(out, corner):
    data = simulate(out, f"ron_{corner}", decks.ron_deck(corner), ["ron.raw", "gate_ac.raw", "gate_charge.raw"])
    point = data["ron.raw"]
    ac = data["gate_ac.raw"]
    transient = data["gate_charge.raw"]
    resistances = []
    gates = []
    for vdd in decks.ron_supplies(corner):
        tag = decks.supply_tag(vdd)
        for name in decks.POWER_DEVICES:
            node = f"{name}_{tag}"
            # drain current flows out of an nfet's drain source and into a pfet's
            sign = 1 if name == "mp" else -1
            current = sign * measure.vector(point, f"i(vdrain_{node})")[0]
            resistance = measure.on_resistance(decks.RON_VDS, current)
            resistances.append({"device": name, "corner": corner, "vdd_v": vdd, "ron_ohm": resistance})

        node = f"mp_{tag}"
        frequency = measure.vector(ac, "frequency")[0].real
        # current into a source's positive node counts positive, so the gate's is negated
        gate_current = -measure.vector(ac, f"i(vgate_{node})")[0]
        capacitance = measure.capacitance(gate_current, frequency)
        gate_charge = -measure.charge(
            measure.vector(transient, "time"), measure.vector(transient, f"i(vgate_{node})")
        )
        if gate_charge <= 0:
            raise RunError(f"ron_{corner}: no gate charge taken by mp at {vdd} V")
        gates.append({"corner": corner, "vdd_v": vdd, "cgg_on_pf": capacitance * 1e12, "qg_pc": gate_charge * 1e12})
    return resistances, gates


def write_csv(path, rows, comments=()):
    if not rows:
        raise RunError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def format_rows(rows, formats):
    return [{key: (formats[key].format(value) if key in formats else value) for key, value in row.items()} for row in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID, inverter delay and power device tables of the kit's 5 V devices")
    parser.add_argument("--out", required=True, type=Path, help="folder for the tables and the runs")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    parser.add_argument("--summary", type=Path, default=Path(__file__).resolve().parent,
                        help="folder for the committed summaries")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    out = arguments.out.resolve()
    started = time.monotonic()

    failures = []

    def collect(future, label):
        try:
            return future.result()
        except (RunError, measure.MeasureError, OSError) as error:
            failures.append(f"{label}: {error}")
            return None

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        balance_job = pool.submit(balance, out)
        gmid_jobs = {
            (corner, device): pool.submit(gmid_table, out, corner, device)
            for corner in CORNERS for device in ["nfet", "pfet"]
        }
        ron_jobs = {corner: pool.submit(ron_table, out, corner) for corner in CORNERS}

        balanced = collect(balance_job, "balance")
        delay_jobs = {}
        if balanced is not None:
            ratio = balanced[1]
            delay_jobs = {
                (corner, wn): pool.submit(delay_table, out, corner, wn, ratio)
                for corner in CORNERS for wn in decks.STAGE_WIDTHS
            }
        gmid_results = {key: collect(job, f"gmid {key}") for key, job in gmid_jobs.items()}
        ron_results = {key: collect(job, f"ron {key}") for key, job in ron_jobs.items()}
        delay_results = {key: collect(job, f"delay {key}") for key, job in delay_jobs.items()}

    if failures:
        for failure in failures:
            print(f"Error: {failure}", file=sys.stderr)
        return 1

    gmid_rows = []
    for (corner, device), rows in gmid_results.items():
        write_csv(out / f"gmid_{device}_{corner}.csv", format_rows(rows, {
            "id_a_per_um": "{:.5e}", "gm_id_per_v": "{:.5g}", "gm_gds": "{:.5g}", "ft_hz": "{:.5e}",
        }))
        gmid_rows.extend(rows)
    balance_rows, ratio = balanced
    delay_rows_all = [row for rows in delay_results.values() for row in rows]
    resistances = [row for rows, _ in ron_results.values() for row in rows]
    gates = [row for _, rows in ron_results.values() for row in rows]

    write_csv(out / "pfet_ratio.csv", balance_rows)
    write_csv(out / "inverter_delay.csv", delay_rows_all)
    write_csv(out / "ron.csv", format_rows(resistances, {"ron_ohm": "{:.5g}"}))
    write_csv(out / "mp_gate.csv", format_rows(gates, {"cgg_on_pf": "{:.5g}", "qg_pc": "{:.5g}"}))

    generated = f"generated by sizing/tables.py ({COMMAND}), do not edit"
    write_csv(arguments.summary / "gmid_summary.csv", gmid_levels(gmid_rows), [
        generated, "vgs and current density are magnitudes, vds = vdd/2, w = 10 um",
    ])
    write_csv(arguments.summary / "inverter_delay.csv", delay_rows_all, [
        generated, f"wp = {ratio:g} wn balances rise and fall delay at tt, fanout 4, wn = 10 um",
    ])
    write_csv(arguments.summary / "ron.csv", format_rows(resistances, {"ron_ohm": "{:.3g}"}), [
        generated, f"vds = {decks.RON_VDS * 1e3:g} mV, gate at the rail, devices as in the power bridge",
    ])
    write_csv(arguments.summary / "mp_gate.csv", format_rows(gates, {"cgg_on_pf": "{:.3g}", "qg_pc": "{:.3g}"}), [
        generated, "mp on at 50 mV of vds (ac at 1 MHz), and charge of its gate from on to off",
    ])

    for name in decks.POWER_DEVICES:
        row = measure.worst([row for row in resistances if row["device"] == name], "ron_ohm")
        print(f"{name} worst ron = {row['ron_ohm']:.3g} ohm ({row['corner']}, {row['vdd_v']:g} V)")
    for row in gates:
        print(f"mp cgg on = {row['cgg_on_pf']:.3g} pF, qg = {row['qg_pc']:.3g} pC ({row['corner']}, {row['vdd_v']:g} V)")
    print(f"pfet ratio = {ratio:g}")
    print(f"run time = {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
