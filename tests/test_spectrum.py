import math

import numpy as np
import pytest

from busfiles import run_measure
from measure import spectrum

COUNT = 4096
CYCLES = 127
MIDDLE = 512
FULL_SCALE = 357


def tone(cycles, count=COUNT):
    return np.sin(2 * np.pi * cycles * np.arange(count) / count)


def write_codes(path, codes):
    path.write_text("".join(f"{int(code)}\n" for code in codes))
    return path


def noisy_sine(amplitude, sigma, seed=7):
    noise = np.random.default_rng(seed).normal(0, sigma, COUNT)
    return np.round(MIDDLE + amplitude * tone(CYCLES) + noise)


def run(folder, *arguments):
    return run_measure(folder, "measure.spectrum", *arguments)


def measure(codes, cycles=CYCLES):
    powers = spectrum.bin_powers(np.asarray(codes, dtype=float))
    spectrum.check_carrier(powers, cycles, len(codes))
    return powers, spectrum.sndr_db(powers, cycles)


# sndr

def test_noisy_sine(tmp_path):
    # gaussian noise of 2 codes rms plus the 1/12 code squared of rounding
    amplitude, sigma = 170, 2.0
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 + 1 / 12))
    write_codes(tmp_path / "codes.txt", noisy_sine(amplitude, sigma))
    status, figures, _ = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES), "--full-scale-codes", str(FULL_SCALE))
    assert status == 0
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(20 * math.log10(amplitude / (FULL_SCALE / 2)), abs=0.05)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02, abs=1e-3)


def test_no_dbfs_without_full_scale(tmp_path):
    write_codes(tmp_path / "codes.txt", noisy_sine(170, 2.0))
    status, figures, _ = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES))
    assert status == 0
    assert set(figures) == {"sndr_db", "enob_bits"}


def test_double_amplitude():
    _, small = measure(noisy_sine(80, 2.0))
    _, large = measure(noisy_sine(160, 2.0))
    assert large - small == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("bits", [8, 10])
def test_ideal_full_scale(bits):
    half = (2**bits - 1) / 2
    _, sndr = measure(np.round(half + half * tone(CYCLES)))
    assert sndr == pytest.approx(6.02 * bits + 1.76, abs=0.3)
    assert spectrum.enob_bits(sndr) == pytest.approx(bits, abs=0.05)


def test_odd_record_length():
    count = 4095
    codes = np.round(MIDDLE + 170 * tone(128, count))
    _, sndr = measure(codes, 128)
    assert sndr == pytest.approx(10 * math.log10(170**2 / 2 * 12), abs=0.3)


def test_one_bin_off(tmp_path):
    write_codes(tmp_path / "codes.txt", np.round(MIDDLE + 170 * tone(CYCLES + 1)))
    status, _, error = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES))
    assert status == 1
    assert "largest bin is 128" in error


@pytest.mark.parametrize("cycles", [0, COUNT // 2, 128])
def test_cycles_outside_or_not_coprime(tmp_path, cycles):
    write_codes(tmp_path / "codes.txt", noisy_sine(170, 2.0))
    status, _, _ = run(tmp_path, "--codes", "codes.txt", "--cycles", str(cycles))
    assert status == 1


# sidebands

RIPPLE = 9


@pytest.mark.parametrize(
    "lower, upper, ripple, index",
    [
        (0.010, 0.003, 0.001, CYCLES - RIPPLE),
        (0.003, 0.010, 0.001, CYCLES + RIPPLE),
        (0.001, 0.003, 0.010, RIPPLE),
    ],
)
def test_sideband_picks_largest(tmp_path, lower, upper, ripple, index):
    # unequal sidebands are what AM and PM of the same ripple give together
    amplitude = 170
    wave = (
        amplitude * tone(CYCLES)
        + lower * amplitude * tone(CYCLES - RIPPLE)
        + upper * amplitude * tone(CYCLES + RIPPLE)
        + ripple * amplitude * tone(RIPPLE)
    )
    write_codes(tmp_path / "codes.txt", np.round(MIDDLE + wave))
    status, figures, _ = run(
        tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES), "--ripple-cycles", str(RIPPLE)
    )
    assert status == 0
    assert figures["sideband_dbc"] == pytest.approx(-40, abs=0.2)
    assert figures["sideband_bin"] == index


def test_upper_sideband_folds_at_nyquist():
    cycles, ripple = 2001, 150
    wave = 170 * tone(cycles) + 1.7 * tone(cycles + ripple)
    powers, _ = measure(np.round(MIDDLE + wave), cycles)
    level, index = spectrum.sideband(powers, cycles, ripple, COUNT)
    assert index == COUNT - cycles - ripple
    assert level == pytest.approx(-40, abs=0.2)


@pytest.mark.parametrize("ripple", [0, CYCLES, COUNT // 2])
def test_ripple_outside_or_on_carrier(tmp_path, ripple):
    write_codes(tmp_path / "codes.txt", noisy_sine(170, 2.0))
    status, _, _ = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES), "--ripple-cycles", str(ripple))
    assert status == 1


# bad records

def test_missing_file(tmp_path):
    status, _, error = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES))
    assert status == 1
    assert "codes.txt" in error


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines.__setitem__(100, "5x2"),
        lambda lines: lines.__setitem__(100, "512.5"),
        lambda lines: lines.__setitem__(100, "1024"),
        lambda lines: lines.__setitem__(100, "-1"),
        lambda lines: lines.__delitem__(slice(63, None)),
        lambda lines: lines.__setitem__(slice(None), ["512"] * len(lines)),
    ],
    ids=["garbled", "fraction", "above", "below", "short", "constant"],
)
def test_bad_record(tmp_path, edit):
    lines = [str(int(code)) for code in noisy_sine(170, 2.0)]
    edit(lines)
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    status, figures, error = run(tmp_path, "--codes", "codes.txt", "--cycles", str(CYCLES))
    assert status == 1
    assert figures == {}
    assert error.startswith("measure.spectrum: ")


def test_absolute_path(tmp_path):
    path = write_codes(tmp_path / "codes.txt", noisy_sine(170, 2.0))
    status, figures, _ = run(tmp_path / "elsewhere", "--codes", str(path), "--cycles", str(CYCLES))
    assert status == 0
    assert "sndr_db" in figures
