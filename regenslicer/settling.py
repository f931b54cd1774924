"""Settling of the reference current after a supply ramp.

The record holds the reference current of the macro whose supply ramps (iramp) and that of a second, identical
macro at constant supply that was forced into its live state (ilive). The final value is the live current at
the end of the record. settle_us is the last time iramp lies outside 10% of it, less the ramp's end, and 0
when it settled during the ramp. A ramped current that does not end inside the band has not started, or has
settled elsewhere, and fails the measurement.
"""

import argparse
import sys

from .records import RecordError, read

BAND = 0.10


def settle_time(time, ramped, live, ramp_end):
    """(settle time after ramp_end in seconds, final current)."""
    final = live[-1]
    if not final > 0:
        raise RecordError(f"the forced macro carries {final:g} A: it has no live state")
    if time[-1] <= ramp_end:
        raise RecordError(f"the record ends at {time[-1]:g} s, before the ramp ends at {ramp_end:g} s")
    outside = [when for when, value in zip(time, ramped) if abs(value - final) > BAND * final]
    if outside and outside[-1] >= time[-1]:
        raise RecordError(f"the ramped reference ends at {ramped[-1]:g} A, outside 10% of the live {final:g} A: it never settled")
    last = outside[-1] if outside else time[0]
    return max(0.0, last - ramp_end), final


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m regenslicer.settling", description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--ramp-end", type=float, required=True, help="end of the supply ramp, in seconds")
    parser.add_argument("--scale", type=float, default=1.0, help="reference current per recorded replica current")
    args = parser.parse_args(argv)
    try:
        data = read(args.record, ["iramp", "ilive"])
        ramped = [abs(value) * args.scale for value in data["iramp"]]
        live = [abs(value) * args.scale for value in data["ilive"]]
        delay, final = settle_time(data["time"], ramped, live, args.ramp_end)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {delay * 1e6:.4f}\niref_na = {final * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
