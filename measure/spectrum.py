import argparse
import math

import numpy as np

from measure.bus import MeasureError, read_lines, run

MINIMUM_WORDS = 64
LARGEST_WORD = 1023


def read_codes(name, minimum=MINIMUM_WORDS):
    """Integer words of a file, one a line, each inside 0..1023."""
    path, lines = read_lines(name)

    codes = []
    for number, line in enumerate(lines, start=1):
        try:
            codes.append(int(line))
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not an integer word: {line!r}") from None
    if len(codes) < minimum:
        raise MeasureError(f"{path}: {len(codes)} words, at least {minimum} are needed")
    outside = [code for code in codes if not 0 <= code <= LARGEST_WORD]
    if outside:
        raise MeasureError(f"{path}: word {outside[0]} is outside 0..{LARGEST_WORD}")
    return np.array(codes, dtype=float)


def bin_powers(codes):
    """Mean-square power of bins 0 to N/2, in codes squared."""
    if np.all(codes == codes[0]):
        raise MeasureError("the record is constant")
    count = len(codes)
    powers = np.abs(np.fft.rfft(codes)) ** 2 / count**2
    # both halves of the spectrum go into bins 1 to N/2-1, the Nyquist bin of an even record has no twin
    last = len(powers) if count % 2 else len(powers) - 1
    powers[1:last] *= 2
    return powers


def largest_bin(powers):
    return int(np.argmax(powers[1:])) + 1


def fold(frequency, count):
    """Bin in 0..N/2 at which a tone of this many cycles in N samples appears."""
    frequency %= count
    return min(frequency, count - frequency)


def check_cycles(name, cycles, count):
    if not 1 <= cycles <= count // 2 - 1:
        raise MeasureError(f"{name} {cycles} is not inside 1..{count // 2 - 1} for a record of {count} words")


def check_carrier(powers, cycles, count):
    check_cycles("--cycles", cycles, count)
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} words are not coprime, so the record repeats itself")
    found = largest_bin(powers)
    if found != cycles:
        raise MeasureError(f"the largest bin is {found}, not the stated {cycles} cycles")


def sndr_db(powers, cycles):
    noise = powers[1:].sum() - powers[cycles]
    if noise <= 0:
        raise MeasureError("the record has no power outside the carrier")
    return 10 * math.log10(powers[cycles] / noise)


def dbfs(power, full_scale_codes):
    """Level of bin powers relative to a full-scale sine of full_scale_codes peak to peak."""
    if full_scale_codes <= 0:
        raise MeasureError(f"full scale {full_scale_codes} is not positive")
    return 10 * np.log10(np.maximum(power, 1e-30) / ((full_scale_codes / 2) ** 2 / 2))


def enob_bits(sndr):
    return (sndr - 1.76) / 6.02


def sideband(powers, cycles, ripple, count):
    """(dBc, bin) of the largest of the bins |M - R|, M + R and R."""
    check_cycles("--ripple-cycles", ripple, count)
    bins = sorted({fold(cycles - ripple, count), fold(cycles + ripple, count), ripple})
    if 0 in bins or cycles in bins:
        raise MeasureError(f"a sideband of {ripple} ripple cycles falls on DC or on the carrier at bin {cycles}")
    largest = max(bins, key=lambda index: powers[index])
    return 10 * math.log10(max(powers[largest], 1e-30) / powers[cycles]), largest


def main():
    parser = argparse.ArgumentParser(prog="measure.spectrum", description="SNDR and sidebands of a coherent sine record")
    parser.add_argument("--codes", required=True, help="file of words, one a line, in conversion order")
    parser.add_argument("--cycles", type=int, required=True, help="whole input cycles in the record")
    parser.add_argument("--full-scale-codes", type=float, help="codes of a 500 mVpp full-scale input")
    parser.add_argument("--ripple-cycles", type=int, help="whole ripple cycles in the record")
    args = parser.parse_args()

    codes = read_codes(args.codes)
    powers = bin_powers(codes)
    check_carrier(powers, args.cycles, len(codes))
    sndr = sndr_db(powers, args.cycles)

    print(f"sndr_db = {sndr:.3f}")
    if args.full_scale_codes is not None:
        print(f"signal_dbfs = {dbfs(powers[args.cycles], args.full_scale_codes):.3f}")
    print(f"enob_bits = {enob_bits(sndr):.3f}")
    if args.ripple_cycles is not None:
        level, index = sideband(powers, args.cycles, args.ripple_cycles, len(codes))
        print(f"sideband_dbc = {level:.3f}")
        print(f"sideband_bin = {index}")


if __name__ == "__main__":
    run("measure.spectrum", main)
