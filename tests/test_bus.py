from pathlib import Path

import pytest

from busfiles import write_bus
from measure.bus import Bus, MeasureError, level_arguments, parse_levels


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_ngspice_output_of_the_cosimulation_bench(monkeypatch):
    # wrdata output of benches/logic_cosim.sp at tt, thinned away from the edges
    monkeypatch.setenv("SIGNOFF_DIR", str(Path(__file__).parent / "cases"))
    bus = Bus("bus_logic_cosim.txt")
    assert bus.vdd == pytest.approx(1.2)
    assert bus.words(0, 5) == [0, 594, 429, 84, 1023]


def test_words_after_the_next_rising_edge(folder):
    words = [0, 1, 2, 512, 1023, 341, 682]
    write_bus(folder / "bus.txt", words)
    assert Bus("bus.txt").words(0, len(words)) == words


def test_skip_counts_conversions(folder):
    write_bus(folder / "bus.txt", [7, 300, 301])
    assert Bus("bus.txt").words(1, 2) == [300, 301]


def test_thresholds_follow_clock_high_level(folder):
    # 0.8 V is above 0.7 VDD at 1.08 V but not at 1.2 V
    write_bus(folder / "bus.txt", [0, 0], vdd=1.08, levels={(1, 4): 0.8})
    assert Bus("bus.txt").words(0, 2) == [0, 16]


@pytest.mark.parametrize(
    "level, word",
    [(0.85, 1 << 3), (0.83, None), (0.37, None), (0.35, 0)],
)
def test_bit_thresholds(folder, level, word):
    write_bus(folder / "bus.txt", [0], levels={(0, 3): level})
    assert Bus("bus.txt").word(0) == word


def test_missing_file(folder):
    with pytest.raises(MeasureError):
        Bus("bus.txt")


def test_garbled_row(folder):
    write_bus(folder / "bus.txt", [5, 6])
    lines = (folder / "bus.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (folder / "bus.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        Bus("bus.txt")


def test_short_row(folder):
    write_bus(folder / "bus.txt", [5, 6])
    lines = (folder / "bus.txt").read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    (folder / "bus.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        Bus("bus.txt")


def test_missing_column(folder):
    write_bus(folder / "bus.txt", [5, 6])
    text = (folder / "bus.txt").read_text().replace("v(dout7)", "v(dout77)", 1)
    (folder / "bus.txt").write_text(text)
    with pytest.raises(MeasureError):
        Bus("bus.txt")


def test_header_only(folder):
    (folder / "bus.txt").write_text(" time v(clk) " + " ".join(f"v(dout{bit})" for bit in range(10)) + "\n")
    with pytest.raises(MeasureError):
        Bus("bus.txt")


def test_file_too_short_for_the_conversion(folder):
    write_bus(folder / "bus.txt", [5, 6])
    with pytest.raises(MeasureError):
        Bus("bus.txt").word(4)


def test_levels():
    assert parse_levels("-250,-3.9,3.9,250") == [-250, -3.9, 3.9, 250]
    assert level_arguments(["--levels", "-1,2", "--skip", "1"]) == ["--levels=-1,2", "--skip", "1"]
    for text in ("1,1", "2,1", "5", "a,b"):
        with pytest.raises(MeasureError):
            parse_levels(text)
