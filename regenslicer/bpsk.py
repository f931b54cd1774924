"""Reference sequence of the load modulator's logic, one value of mod and bit_clock a carrier period."""

import argparse
import sys

import numpy as np

SUBCARRIER = 16
BIT = 128
HELD = 2


def sequence(bits):
    """(mod, bit_clock) as arrays of 0 and 1, HELD + BIT * len(bits) periods long.

    Period 0 is the one after the first clk rising edge after tx_en rises. The synchroniser holds the
    logic through periods 0 and 1 with both outputs low, and the counter holds 0 in period 1 and counts
    from there. mod and bit_clock are registered from the counter and the phase, one period late, so bit
    k starts in period 2 + 128 k, where bit_clock rises, and bit_clock falls 64 periods later. Inside a
    bit, mod is the counter's bit 3 (low for the first eight periods) exclusive-or the phase, which is 1
    for a bit of 0. The phase is loaded on the edge where the counter wraps from 127 to 0, the last edge
    before the bit, together with the fall of bit 3, so a change of phase gives one level of sixteen
    periods and never one shorter than eight. The first bit is loaded on the edge that releases the
    counter.
    """
    if isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a list of 0 and 1, not a string")
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    for index, value in enumerate(bits):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value not in (0, 1):
            raise ValueError(f"bit {index} is {value!r}, not 0 or 1")

    position = np.arange(BIT * len(bits))
    subcarrier = (position // (SUBCARRIER // 2)) % 2
    phase = 1 - np.repeat(bits, BIT)
    mod = np.concatenate([np.zeros(HELD, dtype=int), subcarrier ^ phase])
    bit_clock = np.concatenate([np.zeros(HELD, dtype=int), (position % BIT < BIT // 2).astype(int)])
    return mod, bit_clock


def levels(values):
    """Lengths of the runs of equal values, in order."""
    values = np.asarray(values)
    if values.size == 0:
        return []
    edges = np.flatnonzero(np.diff(values)) + 1
    return [int(length) for length in np.diff(np.concatenate([[0], edges, [values.size]]))]


def write(path, bits):
    """Writes the bits and their sequence in the form that logic/bpsk_modulator_tb.sv reads."""
    mod, bit_clock = sequence(bits)
    lines = [f"bits {len(bits)}", *(str(bit) for bit in bits), f"periods {len(mod)}"]
    lines += [f"{level} {clock}" for level, clock in zip(mod, bit_clock)]
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


def parse_bits(text):
    """Bits from a string such as '1101100' or '1 1 0 1'."""
    words = text.split()
    characters = list(words[0]) if len(words) == 1 else words
    try:
        return [int(character) for character in characters]
    except ValueError:
        raise ValueError(f"{text!r} is not a list of 0 and 1") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.bpsk", description=__doc__.split("\n")[0])
    parser.add_argument("bits", help="bits to send, as in 1101100")
    parser.add_argument("output", help="text file for the logic testbench")
    args = parser.parse_args(argv)
    try:
        write(args.output, parse_bits(args.bits))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
