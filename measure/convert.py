import argparse
import sys

from measure.bus import Bus, endpoint_line, level_arguments, parse_levels, printable, run

LINE_TOLERANCE = 0.04


def judge(levels, codes):
    """Return (span, bad) for codes of rising levels; None is an unknown code."""
    first, last = codes[0], codes[-1]
    if first is None or last is None or last <= first:
        return (0 if first is None or last is None else last - first), len(codes)

    span = last - first
    line = endpoint_line(levels, first, last)
    bad = 0
    previous = None
    for code, expected in zip(codes, line):
        if code is None:
            bad += 1
            continue
        if (previous is not None and code <= previous) or abs(code - expected) > LINE_TOLERANCE * span:
            bad += 1
        previous = code
    return span, bad


def main():
    parser = argparse.ArgumentParser(prog="measure.convert", description="codes of back-to-back conversions")
    parser.add_argument("--levels", required=True, help="input levels in mV, rising, comma separated")
    parser.add_argument("--skip", type=int, default=1, help="conversions before the first judged one")
    args = parser.parse_args(level_arguments(sys.argv[1:]))

    levels = parse_levels(args.levels)
    codes = Bus("bus.txt").words(args.skip, len(levels))
    span, bad = judge(levels, codes)

    for index, code in enumerate(codes, start=1):
        print(f"code_{index} = {printable(code)}")
    print(f"span_codes = {span}")
    print(f"bad_codes = {bad}")


if __name__ == "__main__":
    run("measure.convert", main)
