#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the measurement package sits beside scripts/, which is not on the path when the script is run by name
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectrum
from measure.bus import Bus, MeasureError, read_values, run
from measure.sweep import bow_distances

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS_MV = [-250 + 31.25 * index for index in range(17)]
SKIP = 1
SAMPLE_RATE_MHZ = 10
TEMPERATURES_C = [0, 27, 85]
RING_COLUMNS = ["vdd_v", "temp_c", "period_ns"]
FLOOR_DBFS = -140
FIGURE_INCHES = (6.4, 4.0)
DPI = 100


def require(paths):
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError("missing input: " + ", ".join(missing))


def sweep_folder(folder, corner):
    return folder / "spec" / "sweep" / corner


def model_record(folder, corner):
    return folder / "spec" / "model" / corner / "model_codes.txt"


def read_sweep(folder, corner):
    where = sweep_folder(folder, corner)
    codes = Bus(str(where / "bus.txt")).words(SKIP, len(LEVELS_MV))
    model = spectrum.read_codes(str(where / "model_codes.txt"), minimum=len(LEVELS_MV))
    if len(model) != len(LEVELS_MV):
        raise MeasureError(f"{where / 'model_codes.txt'}: {len(model)} codes, expected {len(LEVELS_MV)}")
    differences = read_values(str(where / "crossings.txt"), len(LEVELS_MV), -1e-6, 1e-6)
    period = read_values(str(where / "periods.txt"), 1, 0, 1e-6)[0]
    return {
        "codes": [math.nan if code is None else code for code in codes],
        "model": model,
        "bow": bow_distances(LEVELS_MV, differences, period),
    }


def read_spectrum(path, cycles):
    codes = spectrum.read_codes(str(path))
    powers = spectrum.bin_powers(codes)
    try:
        spectrum.check_carrier(powers, cycles, len(codes))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {"count": len(codes), "powers": powers, "sndr": spectrum.sndr_db(powers, cycles)}


def worst_corner(records):
    return min(records, key=lambda corner: records[corner]["sndr"])


def read_ring(path):
    """Ring period against VDD for each temperature, sorted by VDD."""
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    reader = csv.DictReader(lines)
    if not reader.fieldnames or any(column not in reader.fieldnames for column in RING_COLUMNS):
        raise MeasureError(f"{path}: header must name {','.join(RING_COLUMNS)}")
    curves = {temperature: [] for temperature in TEMPERATURES_C}
    for number, row in enumerate(reader, start=2):
        try:
            vdd, temperature, period = (float(row[column]) for column in RING_COLUMNS)
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: row {number} is not three numbers") from None
        if not (math.isfinite(vdd) and math.isfinite(period) and period > 0):
            raise MeasureError(f"{path}: row {number} has no positive, finite period")
        if temperature in curves:
            curves[temperature].append((vdd, period))

    short = [f"{temperature:g} C" for temperature, points in curves.items() if len(points) < 2]
    if short:
        raise MeasureError(f"{path}: fewer than two supplies at {', '.join(short)}")
    return {temperature: sorted(points) for temperature, points in curves.items()}


def figure():
    plot, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py"})
    plt.close(plot)
    print(f"wrote {path}")


def plot_transfer(sweeps, path):
    plot, axes = figure()
    for index, (corner, sweep) in enumerate(sweeps.items()):
        color = f"C{index}"
        axes.plot(LEVELS_MV, sweep["codes"], "-", color=color, label=corner)
        axes.plot(LEVELS_MV, sweep["model"], "o", color=color, fillstyle="none", label=f"{corner} model")
    axes.set_xlabel("Input level (mV)")
    axes.set_ylabel("DOUT (code)")
    axes.legend(fontsize="small")
    save(plot, path)


def plot_bow(sweeps, path):
    plot, axes = figure()
    for corner, sweep in sweeps.items():
        axes.plot(LEVELS_MV, sweep["bow"], ".-", label=corner)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Input level (mV)")
    axes.set_ylabel("Bow from end-point line (codes)")
    axes.legend(fontsize="small")
    save(plot, path)


def plot_spectrum(corner, record, full_scale_codes, path):
    powers = record["powers"]
    frequency = np.arange(1, len(powers)) * SAMPLE_RATE_MHZ / record["count"]
    levels = np.maximum(spectrum.dbfs(powers[1:], full_scale_codes), FLOOR_DBFS)

    plot, axes = figure()
    axes.plot(frequency, levels, linewidth=0.7, label=f"{corner}, SNDR {record['sndr']:.1f} dB")
    axes.set_xlim(0, SAMPLE_RATE_MHZ / 2)
    axes.set_ylim(FLOOR_DBFS, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.legend(loc="upper right", fontsize="small")
    save(plot, path)


def plot_ring(curves, path):
    plot, axes = figure()
    for temperature, points in curves.items():
        vdd, period = zip(*points)
        axes.plot(vdd, period, "o-", label=f"{temperature:g} C")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("Ring period (ns)")
    axes.legend(title="tt", fontsize="small")
    save(plot, path)


def main():
    parser = argparse.ArgumentParser(prog="datasheet_plots", description="curves of the datasheet as PNG files")
    parser.add_argument("--run", required=True, type=Path, help="signoff run folder, e.g. build/signoff/adc")
    parser.add_argument("--out", required=True, type=Path, help="folder of the PNG files")
    parser.add_argument("--ring-csv", required=True, type=Path, help="ring period table, columns vdd_v,temp_c,period_ns")
    parser.add_argument("--spectrum-corner", choices=CORNERS, help="corner of the spectrum, the lowest SNDR by default")
    parser.add_argument("--cycles", type=int, default=819, help="input cycles in the model's record")
    args = parser.parse_args()

    # every input is checked before any plot is written, so a failed run leaves no partial set
    spectrum_corners = [args.spectrum_corner] if args.spectrum_corner else CORNERS
    names = ["bus.txt", "model_codes.txt", "crossings.txt", "periods.txt"]
    require(
        [sweep_folder(args.run, corner) / name for corner in CORNERS for name in names]
        + [model_record(args.run, corner) for corner in spectrum_corners]
        + [args.ring_csv]
    )

    curves = read_ring(args.ring_csv)
    sweeps = {corner: read_sweep(args.run, corner) for corner in CORNERS}
    records = {corner: read_spectrum(model_record(args.run, corner), args.cycles) for corner in spectrum_corners}
    for corner, record in records.items():
        print(f"sndr_db_{corner} = {record['sndr']:.3f}")
    corner = worst_corner(records)

    args.out.mkdir(parents=True, exist_ok=True)
    plot_transfer(sweeps, args.out / "transfer.png")
    plot_bow(sweeps, args.out / "bow.png")
    # full scale is the span of the transistor sweep at that corner
    codes = sweeps[corner]["codes"]
    plot_spectrum(corner, records[corner], codes[-1] - codes[0], args.out / "spectrum.png")
    plot_ring(curves, args.out / "ring_period.png")


if __name__ == "__main__":
    run("datasheet_plots", main)
