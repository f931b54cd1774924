"""The tag's answer beside the receiver, decoded from the carrier source's current, as a command bench.

Run by signoff once a corner and coil level, with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD
and SIGNOFF_AMP set. A preset run finds the levels that the receiver idles at beside the idle modulator, and
the uplink run starts from them with the logic in Icarus through d_cosim, whose image runs one analysis.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import model_bench, pulses, uplink
from .records import RecordError, read

ROOT = Path(__file__).resolve().parent.parent
SENT = "1101100"
RECORD = ["source_current", "clk", "tx_en", "bit_clock", "mod", "dout", "modulator_current", "rf", "mod_gate"]


class Setting:
    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_AMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise model_bench.BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.amp = float(os.environ["SIGNOFF_AMP"])


def deck(name, parameters):
    """A bench file's body with its fragments found from the project and the given .param lines set."""
    lines = []
    for line in (ROOT / "benches" / name).read_text().splitlines()[1:]:
        if line.startswith(".include ../circuit/") or line.strip() == ".end":
            continue
        if line.startswith(".include "):
            line = f".include {ROOT}/benches/{line.split()[1]}"
        key = line.split("=")[0].split()[-1] if line.startswith(".param ") else None
        if key in parameters:
            line = ".param " + " ".join(f"{name}={value}" for name, value in parameters[key])
        lines.append(line)
    return "\n".join(lines)


def figures(setting, record):
    data = read(record, RECORD)
    time = np.asarray(data["time"])
    vdd = setting.vdd
    enabled, full = uplink.clock_start(time, data["clk"], data["tx_en"], vdd)
    falls = [when for when in uplink.crossings(data["time"], data["tx_en"], vdd / 2, -1) if when > enabled]
    bit_rises = [when for when in uplink.crossings(data["time"], data["bit_clock"], vdd / 2, +1) if when > enabled]
    if not falls or not bit_rises:
        raise RecordError("tx_en never falls or bit_clock never rises")
    disabled, answer_start = falls[0], bit_rises[0]
    answer_end = answer_start + len(SENT) * uplink.BIT_PERIODS / uplink.CARRIER
    result = uplink.decode(time, data["source_current"], SENT, answer_start, enabled - 0.1e-6,
                           quiet_start=enabled - 3e-6)

    # power of load_modulator while it answers
    window = (time >= answer_start + 1e-6) & (time <= answer_end - 1e-6)
    power_uw = float(np.trapezoid(np.asarray(data["modulator_current"])[window], time[window])
                     / (time[window][-1] - time[window][0]) * vdd * 1e6)
    duty_pct = 100 * uplink.duty(time, data["clk"], vdd, answer_start + 1e-6, answer_end - 1e-6)

    # receiver during and after the answer
    found = pulses.notches(data["time"], data["mod"])
    if len(found) != 1 or found[0][0] < disabled:
        raise RecordError(f"{len(found)} notches, where one follows tx_en's fall")
    all_pulses = pulses.pulses(data["time"], data["dout"], vdd, start=pulses.COUNT_FROM)
    during = [pulse for pulse in all_pulses if enabled <= pulse[0] < disabled + 2e-6]
    after = [pulse for pulse in all_pulses if pulse[0] >= disabled + 2e-6]
    missed, extra = pulses.score(found, after)
    return {
        "sent": SENT, "read": result["read"], "swings": result["swings"],
        "bit_errors": result["errors"],
        "weakest_swing_pct": 100 * min(result["swings"]),
        "clock_start_us": (full - enabled) * 1e6,
        "clock_duty_pct": duty_pct,
        "modulator_power_uw": power_uw,
        "after_answer_errors": missed + extra,
        "dout_pulses_during_answer": len(during),
    }


def main():
    try:
        setting = Setting()
        (setting.folder / ".spiceinit").write_text(model_bench.SPICEINIT)
        preset = model_bench.simulate(setting, "uplink_preset",
                                      deck("uplink_preset.sp", {"amp": [("amp", setting.amp)]}))
        model_bench.needed(preset, "preset", "env_preset", "pump_preset", "avg_preset")
        levels = [("env0", preset["env_preset"]), ("pump0", preset["pump_preset"]), ("avg0", preset["avg_preset"])]
        model_bench.simulate(setting, "uplink", deck("uplink.sp", {"amp": [("amp", setting.amp)], "env0": levels}))
        found = figures(setting, setting.folder / "uplink.dat")
    except (model_bench.BenchError, RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    swings = " ".join(f"{100 * swing:.1f}" for swing in found.pop("swings"))
    print(f"sent {found.pop('sent')}, read {found.pop('read')}, swing of each bit {swings} % of the unmodulated current")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
