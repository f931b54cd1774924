"""Decoding of the tag's BPSK answer from the carrier source's current, as a reader would.

The current is mixed to baseband at the carrier frequency and low-pass filtered over whole carrier periods.
The answer's mean is removed, and its first two bits, both 1, give the modulation's axis and the reference
phase. Each bit period is then correlated with a square subcarrier of that phase, and the sign gives the bit.
A bit is missing when its subcarrier swing, peak to peak along the axis, is under 5% of the unmodulated
current, so that a modulator too weak for a reader is not decoded as a good one.
"""

import argparse
import sys

import numpy as np

from .records import RecordError, crossings, read

CARRIER = 13.56e6
SUBCARRIER_DIVIDER = 16
BIT_PERIODS = 128
SAMPLES_PER_PERIOD = 32
MISSING_BELOW = 0.05
REFERENCE_BITS = 2


def baseband(time, current, carrier=CARRIER):
    """(uniform time, complex phasor of the current at the carrier), filtered by a boxcar of one carrier period."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    step = 1 / (carrier * SAMPLES_PER_PERIOD)
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 4 * SAMPLES_PER_PERIOD:
        raise RecordError("the record is shorter than four carrier periods")
    sampled = np.interp(grid, time, current)
    mixed = 2 * sampled * np.exp(-2j * np.pi * carrier * grid)
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    filtered = np.convolve(mixed, kernel, mode="valid")
    return grid[: len(filtered)] + step * (SAMPLES_PER_PERIOD - 1) / 2, filtered


def subcarrier(grid, start, carrier=CARRIER):
    """Square subcarrier of the answer's phase: +1 for the first half of each subcarrier period from start."""
    phase = ((grid - start) * carrier / SUBCARRIER_DIVIDER) % 1.0
    return np.where(phase < 0.5, 1.0, -1.0)


def decode(time, current, sent, answer_start, quiet_end, carrier=CARRIER, quiet_start=None):
    """Bits read from the current, one a bit period from answer_start.

    quiet_start to quiet_end (by default from the record's start) is a window of unmodulated carrier that
    gives the unmodulated current. Returns a dict with the bits read ('1', '0' or '-' for missing), the swing of each bit as a share
    of the unmodulated current, and the errors (wrong plus missing) against sent.
    """
    if not sent or any(bit not in "01" for bit in sent):
        raise RecordError(f"the sent bits {sent!r} are not a string of 0 and 1")
    if not sent.startswith("1" * REFERENCE_BITS):
        raise RecordError(f"the answer {sent!r} does not start with {REFERENCE_BITS} reference bits of 1")
    bit_time = BIT_PERIODS / carrier
    grid, phasor = baseband(time, current, carrier)
    answer_end = answer_start + len(sent) * bit_time
    quiet_start = grid[0] if quiet_start is None else quiet_start
    if max(grid[0], quiet_start) > quiet_end - 10 / carrier or quiet_end > answer_start:
        raise RecordError("no window of unmodulated carrier lies before the answer")
    if grid[-1] < answer_end:
        raise RecordError(f"the record ends at {grid[-1]:g} s, inside the answer, which ends at {answer_end:g} s")
    quiet = phasor[(grid >= quiet_start) & (grid < quiet_end)]
    unmodulated = abs(np.mean(quiet))
    if not unmodulated > 0:
        raise RecordError("the unmodulated current is zero")

    # axis of the modulation, from the reference bits
    inside = (grid >= answer_start) & (grid < answer_end)
    centred = phasor - np.mean(phasor[inside])
    reference = (grid >= answer_start) & (grid < answer_start + REFERENCE_BITS * bit_time)
    axis = np.angle(np.sum(centred[reference] ** 2)) / 2
    along = np.real(centred * np.exp(-1j * axis))
    square = subcarrier(grid, answer_start, carrier)
    reference_sign = np.sign(np.sum(along[reference] * square[reference]))
    if reference_sign == 0:
        raise RecordError("the reference bits carry no subcarrier")

    read_bits, swings = [], []
    for index, bit in enumerate(sent):
        window = (grid >= answer_start + index * bit_time) & (grid < answer_start + (index + 1) * bit_time)
        correlation = np.mean(along[window] * square[window])
        swing = 2 * abs(correlation) / unmodulated
        swings.append(swing)
        if swing < MISSING_BELOW:
            read_bits.append("-")
        else:
            read_bits.append("1" if np.sign(correlation) == reference_sign else "0")
    read_text = "".join(read_bits)
    errors = sum(1 for got, want in zip(read_text, sent) if got != want)
    return {"read": read_text, "swings": swings, "errors": errors, "unmodulated": unmodulated,
            "grid": grid, "baseband": along * reference_sign / unmodulated}


def clock_start(time, clock, enable, vdd, carrier=CARRIER):
    """(time of tx_en's rise, time of clk's first full-swing edge after which every edge is full swing).

    An edge is full swing when clk fell below 10% of vdd since the edge before, reaches 90% before the
    next, and the next rising edge follows one carrier period later, within 10%.
    """
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    rises = crossings(list(time), list(enable), vdd / 2, +1)
    if not rises:
        raise RecordError("tx_en never rises")
    enabled = rises[0]
    edges = [edge for edge in crossings(list(time), list(clock), vdd / 2, +1) if edge > enabled]
    if len(edges) < 3:
        raise RecordError("clk has fewer than three rising edges after tx_en")
    last_bad = -1
    for index, edge in enumerate(edges):
        before = edges[index - 1] if index else enabled
        after = edges[index + 1] if index + 1 < len(edges) else time[-1]
        low = clock[(time >= before) & (time <= edge)]
        high = clock[(time >= edge) & (time <= after)]
        good = low.size and high.size and low.min() < 0.1 * vdd and high.max() > 0.9 * vdd
        if index + 1 < len(edges) and abs((after - edge) * carrier - 1) > 0.1:
            good = False
        if not good:
            last_bad = index
    if last_bad >= len(edges) - 2:
        raise RecordError("clk never settles to full-swing edges")
    start = edges[last_bad + 1]
    full = [when for when in crossings(list(time), list(clock), 0.9 * vdd, +1) if when > start]
    return enabled, full[0]


def duty(time, clock, vdd, start, end):
    """Share of the window start to end in which clk is above vdd/2, from its piecewise-linear record."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise RecordError("the duty window lies outside the record")
    grid = np.linspace(start, end, int((end - start) * CARRIER * 200) + 1)
    return float(np.mean(np.interp(grid, time, clock) > vdd / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.uplink", description=__doc__.split("\n")[0])
    parser.add_argument("record", help="wrdata record of time and the source current")
    parser.add_argument("--sent", required=True, help="bits sent, the reference bits first")
    parser.add_argument("--start", type=float, required=True, help="time of the answer's first bit, s")
    parser.add_argument("--quiet-end", type=float, required=True, help="end of the unmodulated window, s")
    args = parser.parse_args(argv)
    try:
        data = read(args.record, ["current"])
        result = decode(data["time"], data["current"], args.sent, args.start, args.quiet_end)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    swings = " ".join(f"{100 * swing:.1f}" for swing in result["swings"])
    print(f"sent {args.sent}, read {result['read']}, swing of each bit {swings} % of the unmodulated current")
    print(f"bit_errors = {result['errors']}")
    print(f"weakest_swing_pct = {100 * min(result['swings']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
