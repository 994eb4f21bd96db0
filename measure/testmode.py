import argparse

from measure.bus import Bus, MeasureError, printable, read_values, run

PHASES_PER_PERIOD = 12


def judge(window, periods, words):
    """Largest distance of the words from 12 window / period."""
    if None in words:
        raise MeasureError("a test-mode word is unknown")
    return max(abs(word - PHASES_PER_PERIOD * window / period) for word, period in zip(words, periods))


def main():
    parser = argparse.ArgumentParser(prog="measure.testmode", description="test-mode count against the ring period")
    parser.add_argument("--window", type=float, default=50e-9, help="window length in seconds")
    parser.add_argument("--skip", type=int, default=1, help="conversions before the first judged window")
    parser.add_argument("--count", type=int, default=3, help="judged windows")
    args = parser.parse_args()

    periods = read_values("periods.txt", args.count, 0, 1e-6)
    words = Bus("bus.txt").words(args.skip, args.count)
    for index, word in enumerate(words, start=1):
        print(f"word_{index} = {printable(word)}")
    print(f"count_error_codes = {judge(args.window, periods, words):.3f}")


if __name__ == "__main__":
    run("measure.testmode", main)
