import pytest

from busfiles import run_measure, write_bus
from measure import convert, sweep

LEVELS = [-250, -125, -3.9, 3.9, 125, 250]
SWEEP_LEVELS = [-250 + 31.25 * index for index in range(17)]


def ideal(level):
    return round(512 + level * 357 / 500)


def run(folder, module, *arguments):
    status, figures, _ = run_measure(folder, module, *arguments)
    return status, figures


def levels_argument(levels):
    return ",".join(f"{level:g}" for level in levels)


# convert

def test_convert_ideal_codes(tmp_path):
    codes = [ideal(level) for level in LEVELS]
    write_bus(tmp_path / "bus.txt", [0] + codes)
    status, figures = run(tmp_path, "measure.convert", "--levels", levels_argument(LEVELS), "--skip", "1")
    assert status == 0
    assert [figures[f"code_{index}"] for index in range(1, 7)] == codes
    assert figures["span_codes"] == 356
    assert figures["bad_codes"] == 0


def test_convert_line_follows_levels_not_index():
    # equally spaced codes on unequally spaced levels sit far off the line
    codes = [334, 405, 476, 548, 619, 690]
    assert convert.judge(LEVELS, codes) == (356, 4)


def test_convert_not_rising():
    codes = [334, 423, 515, 509, 601, 690]
    assert convert.judge(LEVELS, codes) == (356, 1)


def test_convert_line_tolerance():
    # 4% of a 356-code span is 14.2 codes
    assert convert.judge(LEVELS, [334, 423 + 14, 509, 515, 601, 690]) == (356, 0)
    assert convert.judge(LEVELS, [334, 423 + 15, 509, 515, 601, 690]) == (356, 1)


def test_convert_unknown_end_or_reversed_span():
    assert convert.judge(LEVELS, [None, 423, 509, 515, 601, 690]) == (0, 6)
    assert convert.judge(LEVELS, [690, 601, 515, 509, 423, 334]) == (-356, 6)


def test_convert_unknown_word_prints_and_counts(tmp_path):
    codes = [ideal(level) for level in LEVELS]
    write_bus(tmp_path / "bus.txt", [0] + codes, levels={(3, 2): 0.6})
    status, figures = run(tmp_path, "measure.convert", "--levels", levels_argument(LEVELS), "--skip", "1")
    assert status == 0
    assert figures["code_3"] == -1
    assert figures["bad_codes"] == 1


def test_convert_missing_and_garbled(tmp_path):
    status, _ = run(tmp_path, "measure.convert", "--levels", levels_argument(LEVELS))
    assert status != 0
    (tmp_path / "bus.txt").write_text("time v(clk)\n0 0\n1e-9 nonsense\n")
    status, _ = run(tmp_path, "measure.convert", "--levels", levels_argument(LEVELS))
    assert status != 0


# sweep

def write_crossings(folder, differences, period=1.2e-9):
    (folder / "crossings.txt").write_text("".join(f"{difference:.6e}\n" for difference in differences))
    (folder / "periods.txt").write_text(f"{period:.6e}\n")


def bowed_differences(bow_ps):
    # 71.4 ps/mV, 100 ps a code at a 1.2 ns period, and a parabola peaking at bow_ps at mid-scale
    return [(level * 71.4 + bow_ps * (1 - (level / 250) ** 2)) * 1e-12 for level in SWEEP_LEVELS]


def test_sweep_ideal(tmp_path):
    codes = [ideal(level) for level in SWEEP_LEVELS]
    write_bus(tmp_path / "bus.txt", [0] + codes)
    write_crossings(tmp_path, bowed_differences(0))
    status, figures = run(tmp_path, "measure.sweep", "--levels", levels_argument(SWEEP_LEVELS), "--skip", "1")
    assert status == 0
    assert figures["span_codes"] == codes[-1] - codes[0] == 356
    assert figures["reversals"] == 0
    assert figures["endpoint_error_codes"] <= 1.0
    assert figures["bow_codes"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bow_ps, period, codes", [(40, 1.2e-9, 0.4), (-40, 1.2e-9, 0.4), (40, 2.4e-9, 0.2)])
def test_sweep_bow(tmp_path, bow_ps, period, codes):
    write_bus(tmp_path / "bus.txt", [0] + [ideal(level) for level in SWEEP_LEVELS])
    write_crossings(tmp_path, bowed_differences(bow_ps), period)
    status, figures = run(tmp_path, "measure.sweep", "--levels", levels_argument(SWEEP_LEVELS), "--skip", "1")
    assert status == 0
    assert figures["bow_codes"] == pytest.approx(codes, abs=1e-3)


@pytest.mark.parametrize("first, second", [(30, -50), (-50, 30)])
def test_sweep_bow_picks_largest(first, second):
    differences = bowed_differences(0)
    differences[3] += first * 1e-12
    differences[11] += second * 1e-12
    assert sweep.bow(SWEEP_LEVELS, differences, 1.2e-9) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("crossings", [None, "1e-9\n" * 16, "1e-9\n" * 16 + "late\n", "1e-9\n" * 16 + "2e-6\n"])
def test_sweep_bad_crossings(tmp_path, crossings):
    write_bus(tmp_path / "bus.txt", [0] + [ideal(level) for level in SWEEP_LEVELS])
    (tmp_path / "periods.txt").write_text("1.2e-9\n")
    if crossings is not None:
        (tmp_path / "crossings.txt").write_text(crossings)
    status, _ = run(tmp_path, "measure.sweep", "--levels", levels_argument(SWEEP_LEVELS), "--skip", "1")
    assert status != 0


def test_sweep_missing_period(tmp_path):
    write_bus(tmp_path / "bus.txt", [0] + [ideal(level) for level in SWEEP_LEVELS])
    write_crossings(tmp_path, bowed_differences(0))
    (tmp_path / "periods.txt").unlink()
    status, _ = run(tmp_path, "measure.sweep", "--levels", levels_argument(SWEEP_LEVELS), "--skip", "1")
    assert status != 0


@pytest.mark.parametrize("first, second", [(3, -5), (-5, 3)])
def test_sweep_endpoint_error_picks_largest(first, second):
    codes = [ideal(level) for level in SWEEP_LEVELS]
    codes[4] += first
    codes[12] += second
    span, reversals, error = sweep.judge(SWEEP_LEVELS, codes)
    assert reversals == 0
    assert 4.5 <= error <= 5.5


def test_sweep_reversals():
    codes = [ideal(level) for level in SWEEP_LEVELS]
    flat = list(codes)
    flat[8] = flat[7]
    assert sweep.judge(SWEEP_LEVELS, flat)[1] == 1
    unknown = list(codes)
    unknown[8] = None
    assert sweep.judge(SWEEP_LEVELS, unknown)[1] == 1
    first_unknown = list(codes)
    first_unknown[0] = None
    assert sweep.judge(SWEEP_LEVELS, first_unknown)[:2] == (0, 1)
    assert sweep.judge(SWEEP_LEVELS, codes[::-1])[1] == 16


def test_sweep_missing(tmp_path):
    status, _ = run(tmp_path, "measure.sweep", "--levels", levels_argument(SWEEP_LEVELS))
    assert status != 0


# step

@pytest.mark.parametrize("stepped_high", [503, 497])
def test_step_shift(tmp_path, stepped_high):
    write_bus(tmp_path / "bus_ref.txt", [0, 200, 500])
    write_bus(tmp_path / "bus_step.txt", [0, 210, stepped_high])
    status, figures = run(tmp_path, "measure.step", "--skip", "1")
    assert status == 0
    assert figures == {"shift_codes": 3, "span_codes": 300, "shift_pct": 1.0}


def test_step_one_file(tmp_path):
    # reference pair at conversions 1 and 2, stepped pair at 3 and 4
    write_bus(tmp_path / "bus.txt", [0, 200, 500, 199, 496])
    status, figures = run(
        tmp_path, "measure.step", "--skip", "1", "--stepped-skip", "3",
        "--reference-file", "bus.txt", "--stepped-file", "bus.txt",
    )
    assert status == 0
    assert figures == {"shift_codes": 4, "span_codes": 300, "shift_pct": pytest.approx(4 / 3, abs=1e-4)}


def test_step_missing_or_unknown(tmp_path):
    write_bus(tmp_path / "bus_ref.txt", [0, 200, 500])
    status, _ = run(tmp_path, "measure.step", "--skip", "1")
    assert status != 0
    write_bus(tmp_path / "bus_step.txt", [0, 210, 503], levels={(2, 9): 0.6})
    status, _ = run(tmp_path, "measure.step", "--skip", "1")
    assert status != 0


# test mode

def write_periods(folder, periods):
    (folder / "periods.txt").write_text("".join(f"{period:.6e}\n" for period in periods))


@pytest.mark.parametrize("order", [1, -1])
def test_testmode_largest_error(tmp_path, order):
    # 12 x 50 ns over these periods is 500, 480 and 600
    periods = [1.2e-9, 1.25e-9, 1.0e-9][::order]
    words = [500, 481, 598][::order]
    write_bus(tmp_path / "bus.txt", [0] + words)
    write_periods(tmp_path, periods)
    status, figures = run(tmp_path, "measure.testmode", "--window", "50e-9", "--skip", "1", "--count", "3")
    assert status == 0
    assert [figures[f"word_{index}"] for index in (1, 2, 3)] == words
    assert figures["count_error_codes"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("periods", [None, "1.2e-9\n1.25e-9\n", "1.2e-9\n1.25n\n1.0e-9\n", "1.2e-9\n-1.25e-9\n1.0e-9\n"])
def test_testmode_bad_periods(tmp_path, periods):
    write_bus(tmp_path / "bus.txt", [0, 500, 480, 600])
    if periods is not None:
        (tmp_path / "periods.txt").write_text(periods)
    status, _ = run(tmp_path, "measure.testmode", "--skip", "1", "--count", "3")
    assert status != 0


def test_testmode_missing_bus(tmp_path):
    write_periods(tmp_path, [1.2e-9, 1.25e-9, 1.0e-9])
    status, _ = run(tmp_path, "measure.testmode", "--skip", "1", "--count", "3")
    assert status != 0
