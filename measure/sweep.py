import argparse
import sys

from measure.bus import Bus, MeasureError, endpoint_line, level_arguments, parse_levels, printable, read_values, run

# distance printed when the end codes are unknown and no line exists
NO_LINE = 1023
PHASES_PER_PERIOD = 12


def judge(levels, codes):
    """Return (span, reversals, endpoint error) for codes of rising levels."""
    reversals = 0
    previous = None
    for code in codes:
        if code is None:
            reversals += 1
            continue
        if previous is not None and code <= previous:
            reversals += 1
        previous = code

    first, last = codes[0], codes[-1]
    if first is None or last is None:
        return 0, reversals, NO_LINE

    line = endpoint_line(levels, first, last)
    error = max(abs(code - expected) for code, expected in zip(codes, line) if code is not None)
    return last - first, reversals, error


def bow_distances(levels, differences, period):
    """Signed distance in codes of each crossing-time difference from their end-point line."""
    if period <= 0:
        raise MeasureError(f"ring period {period} is not positive")
    codes = [PHASES_PER_PERIOD * difference / period for difference in differences]
    line = endpoint_line(levels, codes[0], codes[-1])
    return [code - expected for code, expected in zip(codes, line)]


def bow(levels, differences, period):
    """Largest distance in codes of the crossing-time differences from their end-point line."""
    return max(abs(distance) for distance in bow_distances(levels, differences, period))


def main():
    parser = argparse.ArgumentParser(prog="measure.sweep", description="span and monotonicity of a level sweep")
    parser.add_argument("--levels", required=True, help="input levels in mV, rising, comma separated")
    parser.add_argument("--skip", type=int, default=1, help="conversions before the first judged one")
    args = parser.parse_args(level_arguments(sys.argv[1:]))

    levels = parse_levels(args.levels)
    codes = Bus("bus.txt").words(args.skip, len(levels))
    span, reversals, error = judge(levels, codes)
    differences = read_values("crossings.txt", len(levels), -1e-6, 1e-6)
    period = read_values("periods.txt", 1, 0, 1e-6)[0]

    for index, code in enumerate(codes, start=1):
        print(f"code_{index} = {printable(code)}")
    print(f"span_codes = {span}")
    print(f"reversals = {reversals}")
    print(f"endpoint_error_codes = {error:.3f}")
    print(f"bow_codes = {bow(levels, differences, period):.3f}")


if __name__ == "__main__":
    run("measure.sweep", main)
