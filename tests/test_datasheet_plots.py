import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from busfiles import write_bus

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
RING_CSV = ROOT / "tests" / "cases" / "ring_period_example.csv"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS = [-250 + 31.25 * index for index in range(17)]
PLOTS = ["transfer.png", "bow.png", "spectrum.png", "ring_period.png"]


def load_script():
    found = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def make_run(folder, noise, sweeps=True):
    # each corner has its own gain, bow and noise, so the curves differ
    for index, corner in enumerate(CORNERS):
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        samples = np.arange(1024)
        wave = 170 * np.sin(2 * np.pi * 31 * samples / 1024)
        wave += np.random.default_rng(index).normal(0, noise[corner], len(samples))
        (model / "model_codes.txt").write_text("".join(f"{int(code)}\n" for code in np.round(512 + wave)))
        if not sweeps:
            continue

        sweep = folder / "spec" / "sweep" / corner
        sweep.mkdir(parents=True)
        gain = 357 / 500 * (1 + 0.02 * (index - 1))
        codes = [round(512 + level * gain) for level in LEVELS]
        write_bus(sweep / "bus.txt", [0] + codes)
        (sweep / "model_codes.txt").write_text("".join(f"{round(512 + level * 357 / 500)}\n" for level in LEVELS))
        bow_ps = 20 * (index + 1)
        differences = [(level * 71.4 + bow_ps * (1 - (level / 250) ** 2)) * 1e-12 for level in LEVELS]
        (sweep / "crossings.txt").write_text("".join(f"{difference:.6e}\n" for difference in differences))
        (sweep / "periods.txt").write_text("1.2e-9\n")
    return folder


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def plots(run, out, ring=RING_CSV):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out), "--ring-csv", str(ring), "--cycles", "31"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


@pytest.fixture(scope="module")
def fake_run(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("run"), {"tt": 0.5, "ss_cold": 2.0, "ff_hot": 1.0})


def test_plots(fake_run, tmp_path):
    result = plots(fake_run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    assert all(f"sndr_db_{corner} = " in result.stdout for corner in CORNERS)
    for name in PLOTS:
        path = tmp_path / "doc" / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000


@pytest.mark.parametrize("worst", ["ss_cold", "ff_hot"])
def test_spectrum_corner_is_the_lowest_sndr(tmp_path, worst):
    noise = {"tt": 0.5, "ss_cold": 1.0, "ff_hot": 1.0}
    noise[worst] = 3.0
    make_run(tmp_path, noise, sweeps=False)
    script = load_script()
    records = {corner: script.read_spectrum(script.model_record(tmp_path, corner), 31) for corner in CORNERS}
    assert script.worst_corner(records) == worst


def test_bow_distances_follow_measure_sweep(fake_run):
    script = load_script()
    bow = script.read_sweep(fake_run, "ff_hot")["bow"]
    # 60 ps at mid-scale over 100 ps a code
    assert max(bow) == pytest.approx(0.6, abs=1e-3)
    assert bow[0] == pytest.approx(0, abs=1e-9) and bow[-1] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("missing", ["spec/sweep/ff_hot/crossings.txt", "spec/model/tt/model_codes.txt", "ring"])
def test_missing_input(fake_run, tmp_path, missing):
    if missing == "ring":
        result = plots(fake_run, tmp_path / "doc", tmp_path / "ring.csv")
        name = "ring.csv"
    else:
        run = tmp_path / "run"
        shutil.copytree(fake_run, run)
        (run / missing).unlink()
        result = plots(run, tmp_path / "doc")
        name = missing
    assert result.returncode != 0
    assert name in result.stderr
    assert not (tmp_path / "doc").exists()


def test_garbled_ring_csv(fake_run, tmp_path):
    ring = tmp_path / "ring.csv"
    ring.write_text("vdd_v,temp_c,period_ns\n1.08,0,1.2\n1.2,0,fast\n")
    result = plots(fake_run, tmp_path / "doc", ring)
    assert result.returncode != 0
    assert "ring.csv" in result.stderr
