import argparse
import sys
from pathlib import Path

from measure import blocks, model, spice, sweep
from measure.bus import Bus, MeasureError, level_arguments, parse_levels, printable, read_values, run

# an unknown word counts as this far from any model word
UNKNOWN_DISTANCE = 1023


def model_error(transistor, modelled):
    """Largest distance between the two sweeps' words, level by level."""
    if len(transistor) != len(modelled):
        raise MeasureError(f"{len(transistor)} transistor words against {len(modelled)} model words")
    return max(UNKNOWN_DISTANCE if a is None else abs(a - b) for a, b in zip(transistor, modelled))


def main():
    parser = argparse.ArgumentParser(prog="measure.agreement", description="17-level sweep on transistors and on the model")
    parser.add_argument("--levels", required=True, help="input levels in mV, rising, comma separated")
    parser.add_argument("--skip", type=int, default=1, help="conversions before the first judged one")
    args = parser.parse_args(level_arguments(sys.argv[1:]))
    levels = parse_levels(args.levels)

    folder = Path(spice.environment("SIGNOFF_DIR"))
    netlist = Path(spice.environment("SIGNOFF_NETLIST")).read_text()

    # transistors
    body = spice.deck_body("benches/sweep.sp", spice.subcircuits(netlist), spice.extracted(netlist))
    spice.run("sweep", body, folder)
    codes = Bus("bus.txt").words(args.skip, len(levels))
    span, reversals, distance = sweep.judge(levels, codes)
    differences = read_values("crossings.txt", len(levels), -1e-6, 1e-6)
    period = read_values("periods.txt", 1, 0, 1e-6)[0]

    # model, on block runs of the same corner
    parameters = blocks.measure(folder)
    blocks.write(folder / "model_params.txt", parameters, spice.environment("SIGNOFF_CORNER"))
    (folder / "levels_mv.txt").write_text("\n".join(f"{level:g}" for level in levels) + "\n")
    modelled = model.convert(folder, "model_params.txt", "model_codes.txt", "+levels=levels_mv.txt")

    for index, (code, word) in enumerate(zip(codes, modelled), start=1):
        print(f"code_{index} = {printable(code)}")
        print(f"model_code_{index} = {word}")
    print(f"span_codes = {span}")
    print(f"reversals = {reversals}")
    print(f"endpoint_error_codes = {distance:.3f}")
    print(f"bow_codes = {sweep.bow(levels, differences, period):.3f}")
    print(f"model_span_codes = {modelled[-1] - modelled[0]}")
    print(f"model_error_codes = {model_error(codes, modelled)}")


if __name__ == "__main__":
    run("measure.agreement", main)
