"""Recovery of a notch train from power-up, on the power-up bench's record and in the model, and dout
after a supply ramp.

The carrier comes on at 0 and a 3 us notch recurs every 100 us from 100 us. A notch's window runs from
its start to GRACE after its end, as in the pattern bench. The macro has recovered from a notch on when
that notch and every later one hold exactly one rising dout pulse, every pulse from that notch's start
falls before the record ends, and none of them rises outside a window.

After a supply ramp, every moment from the ramp's end on at which dout is high outside each notch's window
counts as stray.
"""

import argparse
import os
import sys

import numpy as np

from . import model
from .pulses import GRACE, notches, pulses
from .records import RecordError, read

FIRST_NOTCH = 100e-6
NOTCH_PERIOD = 100e-6
NOTCH_WIDTH = 3e-6
RECORD = 1.2e-3


def window_counts(notch_list, pulse_list):
    """Pulses rising in each notch's window, and the pulses that rise in no window."""
    counts, outside = [0] * len(notch_list), []
    for pulse in pulse_list:
        inside = [index for index, (start, end) in enumerate(notch_list) if start <= pulse[0] <= end + GRACE]
        if inside:
            counts[inside[0]] += 1
        else:
            outside.append(pulse)
    return counts, outside


def first_recovered(notch_list, pulse_list):
    """Index of the first notch from which the macro has recovered; None where not even the last one is."""
    counts, outside = window_counts(notch_list, pulse_list)
    first = None
    for index in reversed(range(len(notch_list))):
        start = notch_list[index][0]
        stray = any(rise >= start for rise, _ in outside)
        stuck = any(fall is None for rise, fall in pulse_list if rise >= start)
        if counts[index] != 1 or stray or stuck:
            break
        first = index
    return first


def recovery(time, modulation, dout, vdd):
    """(notches, pulses in each notch's window, pulses outside every window, first recovered notch or None)."""
    notch_list = notches(time, modulation)
    pulse_list = pulses(time, dout, vdd, start=time[0])
    counts, outside = window_counts(notch_list, pulse_list)
    return notch_list, counts, outside, first_recovered(notch_list, pulse_list)


def stray_high(notch_list, pulse_list, start, stop):
    """Time from start to stop during which dout is high outside every notch's window."""
    windows = []
    for begin, end in sorted(notch_list):
        if windows and begin <= windows[-1][1]:
            windows[-1] = (windows[-1][0], max(windows[-1][1], end + GRACE))
        else:
            windows.append((begin, end + GRACE))
    total = 0.0
    for rise, fall in pulse_list:
        low, high = max(rise, start), min(stop if fall is None else fall, stop)
        if high <= low:
            continue
        covered = 0.0
        for begin, end in windows:
            covered += max(0.0, min(high, end) - max(low, begin))
        total += high - low - covered
    return total


def ramp_report(time, modulation, dout, vdd, ramp_end):
    """Prints dout's stray time after the ramp and the pulses of the record's notches."""
    notch_list = notches(time, modulation)
    if not notch_list:
        raise RecordError("the record holds no notch")
    if time[-1] < notch_list[-1][1] + GRACE:
        raise RecordError("the record ends before the last notch's window")
    pulse_list = pulses(time, dout, vdd, start=ramp_end)
    print(f"dout_stray_us = {stray_high(notch_list, pulse_list, ramp_end, time[-1]) * 1e6:.3f}")
    for index, (begin, end) in enumerate(notch_list, start=1):
        inside = [(rise, fall) for rise, fall in pulse_list if begin <= rise <= end + GRACE]
        widths = " ".join("high to the end" if fall is None else f"{(fall - rise) * 1e6:.3f} us" for rise, fall in inside)
        print(f"notch {index} at {begin * 1e6:.1f} us: {len(inside)} pulses {widths}".rstrip())
    counts = window_counts(notch_list, pulse_list)[0]
    print(f"notch_pulses = {counts[-1]}")


def model_record(macro, amp, depth):
    """(time, modulation, env, avg, dout) of the model on the bench's stimulus, every node starting at zero."""
    time = np.arange(0, RECORD, model.STEP)
    starts = np.arange(FIRST_NOTCH, RECORD - NOTCH_WIDTH, NOTCH_PERIOD)
    modulation = model.notch_modulation(time, starts, NOTCH_WIDTH, depth)
    env, avg, out = macro.run(time, amp * modulation, start=(0.0, 0.0, 0.0), avg_start=0.0)
    return time, modulation, env, avg, out.astype(float)


def report(notch_list, counts, outside, first):
    print(f"notches = {len(notch_list)}")
    print("pulses in each notch's window: " + " ".join(str(count) for count in counts))
    print(f"notch_pulses = {sum(counts)}")
    print(f"outside_pulses = {len(outside)}")
    if first is None:
        print("error: no notch from which every later notch is recovered", file=sys.stderr)
        return 1
    print(f"first_recovered_notch = {first + 1}")
    print(f"first_recovered_us = {notch_list[first][0] * 1e6:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.powerup", description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["record", "model", "ramp"])
    parser.add_argument("path", help="the bench's powerup.dat or supply_ramp.dat, or the model bench's parameters.json")
    parser.add_argument("--ramp-end", type=float, help="end of the supply ramp in seconds, for kind ramp")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--amp", type=float, default=0.5)
    parser.add_argument("--depth", type=float, default=0.3)
    args = parser.parse_args(argv)

    try:
        if args.kind == "record":
            if not args.vdd > 0:
                print("error: the supply is unknown; give --vdd or set SIGNOFF_VDD", file=sys.stderr)
                return 2
            data = read(args.path, ["mod", "dout"])
            return report(*recovery(data["time"], data["mod"], data["dout"], args.vdd))

        if args.kind == "ramp":
            if args.ramp_end is None or not args.vdd > 0:
                print("error: kind ramp needs --ramp-end and the supply (--vdd or SIGNOFF_VDD)", file=sys.stderr)
                return 2
            data = read(args.path, ["mod", "dout"])
            ramp_report(data["time"], data["mod"], data["dout"], args.vdd, args.ramp_end)
            return 0

        macro = model.Macro(model.load(args.path))
        time, modulation, _, _, out = model_record(macro, args.amp, args.depth)
        status = report(*recovery(list(time), list(modulation), list(out), 1.0))
        acquisition = model.acquisition_time(macro, args.amp, args.depth)
        print(f"acquisition_us = {acquisition * 1e6:.1f}")
        return status
    except (RecordError, model.ParameterError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
