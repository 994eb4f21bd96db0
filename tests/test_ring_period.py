import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ring_period.py"
PLOTS = ROOT / "scripts" / "datasheet_plots.py"
SUPPLIES = [1.08, 1.2, 1.32]
TEMPERATURES = [0, 27, 85]


def load(path):
    found = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


def expected_period(vdd, temperature):
    # falls with supply, rises with temperature, so a swapped axis shows
    return round(2.5 - vdd + temperature / 1000, 6)


def make_sim(folder, skip=None, log=None):
    for vdd in SUPPLIES:
        for temperature in TEMPERATURES:
            if (vdd, temperature) == skip:
                continue
            run = folder / "spec" / "front_block" / f"tt_temp_{float(temperature)}_vdd_{vdd}"
            run.mkdir(parents=True)
            text = f"ring_cycles = 15\nmean_period_ns = {expected_period(vdd, temperature)}\nperiod_step_ns = 9.9\n"
            if log and (vdd, temperature) == log[0]:
                text = log[1]
            (run / "run.log").write_text(text)
    return folder


def ring_period(sim, out):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--sim", str(sim), "--out", str(out),
         "--vdd", "1.08,1.2,1.32", "--temp", "0,27,85"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_table(tmp_path):
    out = tmp_path / "ring_period_tt.csv"
    result = ring_period(make_sim(tmp_path / "sim"), out)
    assert result.returncode == 0, result.stderr

    curves = load(PLOTS).read_ring(out)
    assert sorted(curves) == TEMPERATURES
    for temperature, points in curves.items():
        assert [vdd for vdd, _ in points] == SUPPLIES
        for vdd, period in points:
            assert period == pytest.approx(expected_period(vdd, temperature))


def test_other_corner_not_read(tmp_path):
    sim = make_sim(tmp_path / "sim", skip=(1.2, 27))
    other = sim / "spec" / "front_block" / "ff_hot_temp_27.0_vdd_1.2"
    other.mkdir()
    (other / "run.log").write_text("mean_period_ns = 1.0\n")
    result = ring_period(sim, tmp_path / "out.csv")
    assert result.returncode != 0
    assert "vdd=1.2 temp=27" in result.stderr


@pytest.mark.parametrize(
    "log",
    [
        "ring_cycles = 15\n",
        "mean_period_ns = nan\n",
        "mean_period_ns = -1.2\n",
        "mean_period_ns = 1.2\nError: no such vector p_last\n",
    ],
)
def test_bad_run_fails(tmp_path, log):
    out = tmp_path / "out.csv"
    result = ring_period(make_sim(tmp_path / "sim", log=((1.32, 85), log)), out)
    assert result.returncode != 0
    assert "tt_temp_85.0_vdd_1.32" in result.stderr
    assert not out.exists()


def test_missing_run_fails(tmp_path):
    out = tmp_path / "out.csv"
    result = ring_period(make_sim(tmp_path / "sim", skip=(1.08, 0)), out)
    assert result.returncode != 0
    assert "vdd=1.08 temp=0" in result.stderr
    assert not out.exists()


def test_no_runs_fails(tmp_path):
    (tmp_path / "sim").mkdir()
    result = ring_period(tmp_path / "sim", tmp_path / "out.csv")
    assert result.returncode != 0
