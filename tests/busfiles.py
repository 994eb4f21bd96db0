import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

PERIOD = 100e-9
STEP = 0.25e-9


def write_bus(path, words, vdd=1.2, hold=30e-9, levels=None, junk=0x155):
    # each word is followed by junk, so a sample at the wrong time reads a wrong word
    levels = levels or {}
    cycles = len(words) + 2
    time = np.arange(0.0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, vdd, 0.0)
    clock[phase < 0.1e-9] = 0.0

    columns = [time, clock]
    cycle = (time // PERIOD).astype(int)
    shown = (phase >= 1e-9) & (phase < 1e-9 + hold) & (cycle >= 1) & (cycle <= len(words))
    for bit in range(10):
        wave = np.full_like(time, vdd if junk >> bit & 1 else 0.0)
        for k, word in enumerate(words):
            inside = shown & (cycle == k + 1)
            wave[inside] = levels.get((k, bit), vdd if word >> bit & 1 else 0.0)
        columns.append(wave)

    names = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(10)]
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def run_measure(folder, module, *arguments):
    """Run a measure module as signoff does, in the given run folder; (exit code, figures, stderr)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
