"""Writes the synthetic records in this folder (every .dat and .log here but none other). Run: python3 tests/cases/make_cases.py"""

from pathlib import Path

HERE = Path(__file__).parent
VDD = 1.8
NOTCHES = [(20e-6, 3e-6), (52e-6, 10e-6), (68e-6, 2e-6), (116e-6, 6e-6), (132e-6, 10e-6)]


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def ramp_edges(time, edges, rise=100e-9):
    """A waveform from 0 to 1 and back at the given (time, level) steps, with linear edges."""
    level = edges[0][1] if edges and edges[0][0] <= time[0] else 0.0
    value = level
    for when, target in edges:
        if time >= when + rise:
            value = target
        elif time >= when:
            value = value + (target - value) * (time - when) / rise
    return value


def modulation(time, depth, notches=NOTCHES):
    value = 1.0
    for start, width in notches:
        if start - 50e-9 <= time <= start + 50e-9:
            value = 1 - depth * (time - start + 50e-9) / 100e-9
        elif start + 50e-9 < time < start + width - 50e-9:
            value = 1 - depth
        elif start + width - 50e-9 <= time <= start + width + 50e-9:
            value = 1 - depth + depth * (time - start - width + 50e-9) / 100e-9
    return value


def logic(time, pulses, edge=20e-9):
    """dout for a list of (rise, fall) times, with 20 ns edges."""
    for rise, fall in pulses:
        if rise <= time <= rise + edge:
            return VDD * (time - rise) / edge
        if rise + edge < time < fall:
            return VDD
        if fall <= time <= fall + edge:
            return VDD * (1 - (time - fall) / edge)
    return 0.0


def pattern(name, pulses, depth=0.3, stop=150e-6, step=50e-9):
    times = [index * step for index in range(int(stop / step) + 1)]
    write(name, ["time", "v(mod)", "v(dout)"], [(t, modulation(t, depth), logic(t, pulses)) for t in times])


def ramp(name, vavg, fall_trip, rise_trip, falling_first=True, truncate=False, step=0.5e-6):
    """tin at 1 mV/us from vavg + 50 mV down to vavg - 150 mV and back, or the legs in the other order.

    dout follows an ideal comparator with hysteresis: high below the falling trip, low above the rising one.
    """
    top, bottom, rate = vavg + 0.05, vavg - 0.15, 1e3
    leg = (top - bottom) / rate
    rows, high = [], not falling_first
    for index in range(int(2 * leg / step) + 1):
        t = index * step
        if truncate and t > leg:
            break
        if falling_first:
            tin = top - rate * t if t <= leg else bottom + rate * (t - leg)
        else:
            tin = bottom + rate * t if t <= leg else top - rate * (t - leg)
        high = True if tin <= fall_trip else False if tin >= rise_trip else high
        rows.append((t, tin, VDD if high else 0.0))
    write(name, ["time", "v(tin)", "v(dout)"], rows)


def startup(name, ramped, live=100e-9, stop=60e-6, step=0.1e-6):
    times = [index * step for index in range(int(stop / step) + 1)]
    write(name, ["time", "i(viramp)", "i(vilive)"], [(t, ramped(t), live) for t in times])


def sweep(name, start=0.02, stop=0.44, step=0.005, points=None):
    """A dc sweep of the pseudo-resistor: a junction current of 1e-15 A into 26 mV."""
    total = round((stop - start) / step) + 1
    rows = [(start + index * step, 1e-15 * (2.718281828 ** ((0.23 - start - index * step) / 0.026) - 1))
            for index in range(total if points is None else points)]
    write(f"{name}.dat", ["v-sweep", "i(vavg)"], rows)


def main():
    sweep("pseudo_converged")
    sweep("pseudo_aborted", points=37)
    sweep("pseudo_short", points=70)
    delay = 0.4e-6
    good = [(start + delay, start + width + 0.3e-6) for start, width in NOTCHES]
    pattern("pattern_clean.dat", good)
    pattern("pattern_missed.dat", good[:2] + good[3:])
    pattern("pattern_extra.dat", good[:2] + [(40e-6, 41e-6)] + good[2:])
    pattern("pattern_double.dat", good[:1] + [(53e-6, 55e-6), (57e-6, 62e-6)] + good[2:])
    pattern("pattern_start_high.dat", [(0.0, 1.0e-6)] + good)
    pattern("pattern_high_at_count_start.dat", [(0.0, 11e-6)] + good)
    pattern("pattern_late_pulse.dat", good[:4] + [(NOTCHES[4][0] + NOTCHES[4][1] + 2.5e-6, 146e-6)])
    pattern("pattern_full_depth.dat", good, depth=1.0)
    pattern("pattern_truncated.dat", good[:3], stop=100e-6)
    write("notch_3us.dat", ["time", "v(mod)", "v(dout)"],
          [(t, modulation(t, 1.0, [(20e-6, 3e-6)]), logic(t, [(20.5e-6, 23.1e-6)])) for t in (i * 10e-9 for i in range(2801))])
    write("notch_no_pulse.dat", ["time", "v(mod)", "v(dout)"],
          [(t, modulation(t, 0.3, [(20e-6, 3e-6)]), 0.0) for t in (i * 10e-9 for i in range(2801))])
    write("notch_2us_extra.dat", ["time", "v(mod)", "v(dout)"],
          [(t, modulation(t, 0.3, [(20e-6, 2e-6)]), logic(t, [(14e-6, 15e-6), (21e-6, 22.8e-6)])) for t in (i * 10e-9 for i in range(2801))])
    write("notch_2us_chatter.dat", ["time", "v(mod)", "v(dout)"],
          [(t, modulation(t, 0.3, [(20e-6, 2e-6)]), logic(t, [(20.8e-6, 21.2e-6), (21.5e-6, 22.6e-6)])) for t in (i * 10e-9 for i in range(2801))])
    ramp("ramp_falling_first.dat", 0.65, 0.58, 0.61)
    ramp("ramp_rising_first.dat", 0.65, 0.58, 0.61, falling_first=False)
    ramp("ramp_wide.dat", 0.4, 0.31, 0.355)
    ramp("ramp_truncated.dat", 0.65, 0.58, 0.61, truncate=True)
    startup("startup_during_ramp.dat", lambda t: 100e-9 * min(1.0, t / 8e-6))
    startup("startup_after_ramp.dat", lambda t: 100e-9 * min(1.0, t / 22.5e-6))
    startup("startup_never.dat", lambda t: 3e-12)
    startup("startup_elsewhere.dat", lambda t: 50e-9 * min(1.0, t / 5e-6))
    startup("startup_late_dip.dat", lambda t: 100e-9 * (min(1.0, t / 12e-6) - (0.15 if 30e-6 <= t < 31e-6 else 0.0)))
    text = (HERE / "ramp_falling_first.dat").read_text().split("\n")
    text[40] = text[40].replace("e-01", "e-0l", 1)
    (HERE / "ramp_garbled.dat").write_text("\n".join(text))
    text = (HERE / "ramp_falling_first.dat").read_text().split("\n")
    text[300] = " ".join(text[300].split()[:2])
    (HERE / "ramp_ragged.dat").write_text("\n".join(text))
    text = (HERE / "pattern_clean.dat").read_text().split("\n")
    text[0] = "time v(dout)"
    (HERE / "pattern_wrong_header.dat").write_text("\n".join(text))
    startup("startup_late_spike.dat", lambda t: 100e-9 * (min(1.0, t / 31e-6) + (0.3 if 14e-6 <= t < 15e-6 else 0.0)))


if __name__ == "__main__":
    main()
