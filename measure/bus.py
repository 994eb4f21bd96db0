import os
import sys

import numpy as np

BITS = 10
SAMPLE_DELAY = 20e-9
HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3

# printed in place of a word that has a bit between the thresholds
UNKNOWN = -1


class MeasureError(Exception):
    pass


def data_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR") or os.getcwd(), name)


class Bus:
    def __init__(self, name):
        self.path = data_path(name)
        try:
            with open(self.path) as handle:
                header = handle.readline().split()
                rows = [line.split() for line in handle if line.strip()]
        except OSError as error:
            raise MeasureError(f"cannot read {self.path}: {error.strerror}") from None

        names = [column.lower() for column in header]
        wanted = ["v(clk)"] + [f"v(dout{bit})" for bit in range(BITS)]
        missing = [column for column in wanted if column not in names]
        if not names or names[0] != "time" or missing:
            raise MeasureError(f"{self.path}: header must name time, v(clk) and v(dout0..9)")
        try:
            data = np.array(rows, dtype=float)
        except ValueError:
            raise MeasureError(f"{self.path}: rows are not all numbers of {len(names)} columns") from None
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
            raise MeasureError(f"{self.path}: fewer than two rows of {len(names)} columns")
        if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
            raise MeasureError(f"{self.path}: time is not rising or a value is not finite")

        self.time = data[:, 0]
        self.clock = data[:, names.index("v(clk)")]
        self.bits = [data[:, names.index(f"v(dout{bit})")] for bit in range(BITS)]

        # supply from the high level of CLK, robust to overshoot on its edges
        low, high = self.clock.min(), self.clock.max()
        if high - low < 0.1:
            raise MeasureError(f"{self.path}: CLK does not switch")
        self.vdd = float(np.median(self.clock[self.clock > (low + high) / 2]))

        threshold = self.vdd / 2
        above = self.clock >= threshold
        edges = np.nonzero(~above[:-1] & above[1:])[0]
        before, after = self.clock[edges], self.clock[edges + 1]
        self.rising_edges = self.time[edges] + (threshold - before) / (after - before) * (
            self.time[edges + 1] - self.time[edges]
        )

    def word(self, conversion):
        """Word of conversion k (started by rising edge k), None when a bit is unknown."""
        if conversion + 1 >= len(self.rising_edges):
            raise MeasureError(
                f"{self.path}: conversion {conversion} needs rising edge {conversion + 1} of CLK, "
                f"the file has {len(self.rising_edges)}"
            )
        at = self.rising_edges[conversion + 1] + SAMPLE_DELAY
        if at > self.time[-1]:
            raise MeasureError(f"{self.path}: the file ends before the word of conversion {conversion}")

        value = 0
        for bit, wave in enumerate(self.bits):
            level = np.interp(at, self.time, wave)
            if level > HIGH_FRACTION * self.vdd:
                value |= 1 << bit
            elif level >= LOW_FRACTION * self.vdd:
                return None
        return value

    def words(self, first, count):
        return [self.word(first + index) for index in range(count)]


def read_lines(name):
    """(path, stripped non-empty lines) of a file in the run folder."""
    path = data_path(name)
    try:
        with open(path) as handle:
            return path, [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def read_values(name, count, low, high):
    """Numbers of a file written by the deck, one a line, each inside (low, high)."""
    path, lines = read_lines(name)
    try:
        values = [float(line) for line in lines]
    except ValueError:
        raise MeasureError(f"{path}: a line is not a number") from None
    if len(values) != count or not all(low < value < high for value in values):
        raise MeasureError(f"{path}: expected {count} values between {low:g} and {high:g}, one a line")
    return values


def printable(code):
    return UNKNOWN if code is None else code


def parse_levels(text):
    try:
        levels = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"levels {text!r} are not a list of numbers") from None
    if len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasureError("levels must be at least two, in rising order")
    return levels


def level_arguments(argv):
    # argparse reads "-250,-125" as an option, so the value is joined to its flag
    fused = []
    for argument in argv:
        if fused and fused[-1] == "--levels":
            fused[-1] = f"--levels={argument}"
        else:
            fused.append(argument)
    return fused


def endpoint_line(levels, first, last):
    return [first + (last - first) * (level - levels[0]) / (levels[-1] - levels[0]) for level in levels]


def run(name, main):
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
