import argparse
import subprocess
from pathlib import Path

from measure import blocks, spectrum, spice
from measure.bus import MeasureError, run
from measure.spice import ROOT

IMAGE = ROOT / "build/model/adc_model_top.vvp"
FULL_SCALE_MV = 500.0
SAMPLE_RATE = 10e6


def convert(folder, parameters, out, *plusargs):
    """Run the model's top in Icarus and return its words, one a judged conversion."""
    # made here, so that a changed model or RTL is never run from an old image
    built = subprocess.run(["make", "-s", "-C", str(ROOT), "model"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if built.returncode != 0 or not IMAGE.exists():
        raise MeasureError(f"make model failed: {built.stdout.strip()[-300:]}")
    folder = Path(folder)
    log = folder / f"{Path(out).stem}.log"
    done = subprocess.run(
        ["vvp", "-n", str(IMAGE), f"+params={parameters}", f"+out={out}", *plusargs],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log.write_text(done.stdout)
    if done.returncode != 0 or "FATAL" in done.stdout.upper():
        raise MeasureError(f"the model failed (exit code {done.returncode}); see {log}")
    try:
        return [int(line) for line in (folder / out).read_text().split()]
    except (OSError, ValueError):
        raise MeasureError(f"the model wrote no words to {folder / out}") from None


def main():
    parser = argparse.ArgumentParser(prog="measure.model", description="SNDR and ripple sidebands of the model")
    parser.add_argument("--conversions", type=int, default=8192, help="words in the record")
    parser.add_argument("--cycles", type=int, default=819, help="input cycles in the record, coprime to it")
    parser.add_argument("--level-dbfs", type=float, default=-1.0, help="input level against the 500 mVpp range")
    parser.add_argument("--ripple-mv", type=float, default=20.0, help="supply ripple, peak to peak")
    parser.add_argument("--ripple-cycles", type=int, default=901, help="ripple cycles in the record")
    args = parser.parse_args()

    folder = Path(spice.environment("SIGNOFF_DIR"))
    parameters = blocks.measure(folder)
    blocks.write(folder / "model_params.txt", parameters, spice.environment("SIGNOFF_CORNER"))

    amplitude = FULL_SCALE_MV / 2 * 10 ** (args.level_dbfs / 20)
    sine = [f"+sine={args.conversions}", f"+cycles={args.cycles}", f"+amplitude_mv={amplitude:.4f}"]
    convert(folder, "model_params.txt", "model_codes.txt", *sine)
    powers = spectrum.bin_powers(spectrum.read_codes(str(folder / "model_codes.txt")))
    spectrum.check_carrier(powers, args.cycles, args.conversions)
    sndr = spectrum.sndr_db(powers, args.cycles)

    ripple_hz = args.ripple_cycles / args.conversions * SAMPLE_RATE
    ripple = [f"+ripple_mv={args.ripple_mv:g}", f"+ripple_hz={ripple_hz:.6f}"]
    convert(folder, "model_params.txt", "ripple_codes.txt", *sine, *ripple)
    rippled = spectrum.bin_powers(spectrum.read_codes(str(folder / "ripple_codes.txt")))
    spectrum.check_carrier(rippled, args.cycles, args.conversions)
    sideband, _ = spectrum.sideband(rippled, args.cycles, args.ripple_cycles, args.conversions)

    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {spectrum.enob_bits(sndr):.3f}")
    print(f"ripple_sndr_db = {spectrum.sndr_db(rippled, args.cycles):.3f}")
    print(f"sideband_dbc = {sideband:.3f}")


if __name__ == "__main__":
    run("measure.model", main)
