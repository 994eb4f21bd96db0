import argparse

from measure.bus import Bus, MeasureError, run


def judge(reference, stepped):
    """Return (shift, span, shift in percent of span) from (-FS, +FS) code pairs."""
    if None in reference or stepped[1] is None:
        raise MeasureError("a full-scale word is unknown")
    span = reference[1] - reference[0]
    if span <= 0:
        raise MeasureError(f"the reference span is {span} codes")
    shift = abs(stepped[1] - reference[1])
    return shift, span, 100.0 * shift / span


def main():
    parser = argparse.ArgumentParser(prog="measure.step", description="code shift from a supply step")
    parser.add_argument("--skip", type=int, default=1, help="conversions before the reference -FS one")
    parser.add_argument("--stepped-skip", type=int, help="conversions before the stepped -FS one (default: --skip)")
    parser.add_argument("--reference-file", default="bus_ref.txt")
    parser.add_argument("--stepped-file", default="bus_step.txt")
    args = parser.parse_args()
    stepped_skip = args.skip if args.stepped_skip is None else args.stepped_skip

    reference = Bus(args.reference_file).words(args.skip, 2)
    stepped = Bus(args.stepped_file).words(stepped_skip, 2)
    shift, span, percent = judge(reference, stepped)

    print(f"shift_codes = {shift}")
    print(f"span_codes = {span}")
    print(f"shift_pct = {percent:.4f}")


if __name__ == "__main__":
    run("measure.step", main)
