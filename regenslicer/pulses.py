"""Pulse counting on dout against the carrier notches of a pattern or notch bench.

The record holds the bench's modulation (1 for full carrier, 1 - depth inside a notch) and dout. A notch
is recovered when exactly one dout pulse rises between its start and 2 us after its end; every other pulse
is extra. Counting starts at 10 us, where dout must be low: a dout still high there counts as one extra pulse.
"""

import argparse
import os
import sys

from .records import RecordError, crossings, read, value_at

COUNT_FROM = 10e-6
GRACE = 2e-6


def notches(time, modulation):
    """(start, end) of each notch, at the midpoints of its edges."""
    deepest = min(modulation)
    if deepest > 0.99:
        return []
    level = 1 - (1 - deepest) / 2
    starts, ends = crossings(time, modulation, level, -1), crossings(time, modulation, level, +1)
    if len(ends) < len(starts):
        raise RecordError("the record ends inside a notch")
    if len(ends) > len(starts) or any(end <= start for start, end in zip(starts, ends)):
        raise RecordError("the record starts inside a notch")
    return list(zip(starts, ends))


def pulses(time, dout, vdd, start=COUNT_FROM):
    """(rise, fall) of each dout pulse after start; fall is None for a pulse still high at the end.

    A dout already high at start gives a pulse whose rise is start itself.
    """
    level = vdd / 2
    if time[0] > start or time[-1] <= start:
        raise RecordError(f"the record ({time[0]:g} to {time[-1]:g} s) does not span the counting start {start:g} s")
    rises = [when for when in crossings(time, dout, level, +1) if when > start]
    falls = [when for when in crossings(time, dout, level, -1) if when > start]
    if value_at(time, dout, start) > level:
        rises.insert(0, start)
    found = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        found.append((rise, fall))
    return found


def score(notch_list, pulse_list, grace=GRACE):
    """(missed, extra): notches without exactly one pulse rising in their window, and pulses matched to none."""
    matched, missed = set(), 0
    for start, end in notch_list:
        inside = [index for index, (rise, _) in enumerate(pulse_list) if start <= rise <= end + grace]
        if len(inside) == 1:
            matched.add(inside[0])
        else:
            missed += 1
    return missed, len(pulse_list) - len(matched)


def pattern_errors(record, vdd, expected=5):
    """(notches, missed, extra) of a pattern record that must hold the given number of notches."""
    data = read(record, ["mod", "dout"])
    found = notches(data["time"], data["mod"])
    if len(found) != expected:
        raise RecordError(f"{record}: {len(found)} notches where the pattern has {expected}")
    if data["time"][-1] < found[-1][1] + GRACE:
        raise RecordError(f"{record}: the record ends before the last notch's window")
    missed, extra = score(found, pulses(data["time"], data["dout"], vdd))
    return len(found), missed, extra


def notch_width(record, vdd):
    """Width of the one pulse in the record's one notch window, in seconds; 0 where there is no pulse."""
    width, inside, _ = notch_pulses(record, vdd)
    return width, inside


def notch_pulses(record, vdd):
    """(width, pulses in the notch window, pulses in the whole record from the counting start)."""
    data = read(record, ["mod", "dout"])
    found = notches(data["time"], data["mod"])
    if len(found) != 1:
        raise RecordError(f"{record}: {len(found)} notches where the notch bench has one")
    start, end = found[0]
    if data["time"][-1] < end + GRACE:
        raise RecordError(f"{record}: the record ends before the notch's window")
    found = pulses(data["time"], data["dout"], vdd)
    inside = [pulse for pulse in found if start <= pulse[0] <= end + GRACE]
    if not inside:
        return 0.0, 0, len(found)
    rise, fall = inside[0]
    if fall is None:
        raise RecordError(f"{record}: dout is still high at the end of the record")
    return fall - rise, len(inside), len(found)


def notch_train(record, vdd, expected):
    """(missed, extra, widths) of a record of lone notches.

    A notch is missed unless exactly one pulse rises in its window and falls before the record ends, and
    its width is then 0.
    """
    data = read(record, ["mod", "dout"])
    found = notches(data["time"], data["mod"])
    if len(found) != expected:
        raise RecordError(f"{record}: {len(found)} notches where the bench has {expected}")
    if data["time"][-1] < found[-1][1] + GRACE:
        raise RecordError(f"{record}: the record ends before the last notch's window")
    pulse_list = pulses(data["time"], data["dout"], vdd)
    widths = []
    for start, end in found:
        inside = [(rise, fall) for rise, fall in pulse_list if start <= rise <= end + GRACE]
        if len(inside) == 1 and inside[0][1] is not None:
            widths.append(inside[0][1] - inside[0][0])
        else:
            widths.append(0.0)
    extra = score(found, pulse_list)[1]
    return widths.count(0.0), extra, widths


def recovered_bits(record, vdd, bits=8, period=16e-6):
    """Bits sent and read back, one per period from the first notch: 1 where a notch starts or a pulse rises.

    The slots open GRACE before each bit, so a notch that starts exactly on a bit boundary is not lost to rounding.
    """
    data = read(record, ["mod", "dout"])
    found = notches(data["time"], data["mod"])
    if not found:
        raise RecordError(f"{record}: no notch to start the frame")
    first = found[0][0] - GRACE
    if data["time"][-1] < first + bits * period:
        raise RecordError(f"{record}: the record ends inside the frame")
    rises = [rise for rise, _ in pulses(data["time"], data["dout"], vdd)]
    sent = "".join("1" if any(first + slot * period <= start < first + (slot + 1) * period for start, _ in found) else "0"
                   for slot in range(bits))
    read_back = "".join("1" if any(first + slot * period <= rise < first + (slot + 1) * period for rise in rises) else "0"
                        for slot in range(bits))
    return sent, read_back


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.pulses", description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["pattern", "notch", "bits", "train"])
    parser.add_argument("record")
    parser.add_argument("--notches", type=int, default=5, help="notches in the pattern")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("error: the supply is unknown; give --vdd or set SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        if args.kind == "pattern":
            count, missed, extra = pattern_errors(args.record, args.vdd, args.notches)
            print(f"notches = {count}\nmissed = {missed}\nextra = {extra}\nbit_errors = {missed + extra}")
        elif args.kind == "train":
            missed, extra, widths = notch_train(args.record, args.vdd, args.notches)
            print(f"missed = {missed}\nextra = {extra}\nnotch_errors = {missed + extra}")
            for index, width in enumerate(widths, start=1):
                print(f"notch{index}_width_us = {width * 1e6:.4f}")
        elif args.kind == "bits":
            sent, read_back = recovered_bits(args.record, args.vdd)
            print(f"sent {sent}, recovered {read_back}")
        else:
            width, count, total = notch_pulses(args.record, args.vdd)
            print(f"notch_pulses = {count}\npulse_count = {total}\nwidth_us = {width * 1e6:.4f}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
