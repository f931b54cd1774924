"""Trip points and hysteresis from a test-mode ramp record.

The record holds tin and dout while tin ramps down through the falling trip point and back up through the
rising one, in either order. The falling trip is tin where dout first rises on the falling leg, the rising
trip is tin where dout first falls on the rising leg.
"""

import argparse
import os
import sys

from .records import RecordError, crossings, read, value_at


def legs(time, tin):
    """(falling, rising) legs as index ranges, split at the turning point of tin."""
    low, high = min(tin), max(tin)
    if high - low < 1e-3:
        raise RecordError("tin does not ramp")
    turn_low, turn_high = tin.index(low), tin.index(high)
    last = len(tin) - 1
    if 0 < turn_low < last:
        return range(0, turn_low + 1), range(turn_low, last + 1)
    if 0 < turn_high < last:
        return range(turn_high, last + 1), range(0, turn_high + 1)
    raise RecordError("the record holds one leg only: it has no turning point")


def trips(time, tin, dout, vdd):
    """(falling trip, rising trip) in volts."""
    falling, rising = legs(time, tin)
    found = []
    for leg, direction, name in ((falling, +1, "falling"), (rising, -1, "rising")):
        part_time, part_dout = [time[i] for i in leg], [dout[i] for i in leg]
        if (part_dout[0] > vdd / 2) == (direction > 0):
            raise RecordError(f"dout is already {'high' if direction > 0 else 'low'} where the {name} leg starts")
        edges = crossings(part_time, part_dout, vdd / 2, direction)
        if not edges:
            raise RecordError(f"dout never switches on the {name} leg")
        found.append(value_at(time, tin, edges[0]))
    return tuple(found)


def from_record(record, vdd):
    data = read(record, ["tin", "dout"])
    return trips(data["time"], data["tin"], data["dout"], vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.ramp", description=__doc__.split("\n")[0])
    parser.add_argument("kind", choices=["trips", "shift"])
    parser.add_argument("records", nargs="+", help="one ramp record; for shift, the sample's and the mismatch-free one")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vavg", type=float, default=float(os.environ.get("SIGNOFF_VAVG", "nan")))
    args = parser.parse_args(argv)
    if not args.vdd > 0:
        print("error: the supply is unknown; give --vdd or set SIGNOFF_VDD", file=sys.stderr)
        return 2
    try:
        if args.kind == "trips":
            if len(args.records) != 1 or not args.vavg > 0:
                print("error: trips takes one record and the forced average (--vavg or SIGNOFF_VAVG)", file=sys.stderr)
                return 2
            fall, rise = from_record(args.records[0], args.vdd)
            print(f"trip_fall_v = {fall:.6f}\ntrip_rise_v = {rise:.6f}")
            print(f"trip_fall_mv = {(args.vavg - fall) * 1e3:.3f}\nhyst_mv = {(rise - fall) * 1e3:.3f}")
        else:
            if len(args.records) != 2:
                print("error: shift takes two records, the sample's and the mismatch-free one", file=sys.stderr)
                return 2
            sample, nominal = (from_record(record, args.vdd)[0] for record in args.records)
            print(f"trip_fall_sample_v = {sample:.6f}\ntrip_fall_nominal_v = {nominal:.6f}")
            print(f"trip_offset_mv = {(sample - nominal) * 1e3:.3f}")
            print(f"trip_shift_mv = {abs(sample - nominal) * 1e3:.3f}")
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
