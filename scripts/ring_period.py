#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

# the measurement package sits beside scripts/, which is not on the path when the script is run by name
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spice
from measure.bus import MeasureError, run

BENCH = "front_block"
FIGURE = "mean_period_ns"
COLUMNS = ["vdd_v", "temp_c", "period_ns"]
FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>-?[\d.]+)$")


def numbers(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None
    if not values:
        raise argparse.ArgumentTypeError("empty list")
    return values


def run_folders(sim, corner):
    """Run folders of the bench at this corner, keyed by (vdd, temp) as signoff names them."""
    bench = sim / "spec" / BENCH
    if not bench.is_dir():
        raise MeasureError(f"{bench}: no runs of {BENCH}")
    found = {}
    for folder in bench.iterdir():
        match = FOLDER.match(folder.name)
        if folder.is_dir() and match and match["corner"] == corner:
            found[(float(match["vdd"]), float(match["temp"]))] = folder
    return found


def read_period(folder):
    log = folder / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error.strerror}") from None
    failed = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if failed:
        raise MeasureError(f"{log}: ngspice failed: {failed[0]}")
    period = spice.values(text).get(FIGURE)
    if period is None:
        raise MeasureError(f"{log}: no {FIGURE}")
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"{log}: {FIGURE} = {period} is not a positive, finite period")
    return period


def collect(sim, corner, supplies, temperatures):
    folders = run_folders(sim, corner)
    missing = [
        f"vdd={vdd:g} temp={temperature:g}"
        for temperature in temperatures
        for vdd in supplies
        if (vdd, temperature) not in folders
    ]
    if missing:
        raise MeasureError(f"{sim}: no {BENCH} run at {corner} for " + ", ".join(missing))
    return [
        (vdd, temperature, read_period(folders[(vdd, temperature)]))
        for temperature in temperatures
        for vdd in supplies
    ]


def write(rows, path, corner):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# scripts/ring_period.py, {FIGURE} of the {BENCH} runs at {corner}\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for vdd, temperature, period in rows:
            writer.writerow([f"{vdd:g}", f"{temperature:g}", f"{period:.6g}"])


def main():
    parser = argparse.ArgumentParser(prog="ring_period", description="ring period table from the front_block runs")
    parser.add_argument("--sim", required=True, type=Path, help="signoff sim output folder")
    parser.add_argument("--out", required=True, type=Path, help="CSV file to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", required=True, type=numbers, help="supplies of the runs, V, with commas")
    parser.add_argument("--temp", required=True, type=numbers, help="temperatures of the runs, C, with commas")
    args = parser.parse_args()

    rows = collect(args.sim, args.corner, args.vdd, args.temp)
    write(rows, args.out, args.corner)
    for vdd, temperature, period in rows:
        print(f"vdd {vdd:g} V, {temperature:g} C: {FIGURE} = {period:.4f}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    run("ring_period", main)
