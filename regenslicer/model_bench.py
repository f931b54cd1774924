"""Model bench: block runs for the model's parameters, the 3 us notch on the transistors, and the model.

Run by signoff as a command bench, once a corner and coil level. It reads SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_AMP and SIGNOFF_DEPTH, writes one deck a block run into SIGNOFF_DIR,
and exits non-zero when a simulation fails or a parameter cannot be read.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import model, pulses, ramp
from .records import RecordError, crossings, read

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
OVERDRIVES_MV = [2, 4, 8, 15, 30, 60, 120]
FREQUENCY = 1e6


class BenchError(Exception):
    """A block run that failed or left no figure."""


class Setting:
    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_AMP", "SIGNOFF_DEPTH"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.amp = float(os.environ["SIGNOFF_AMP"])
        self.depth = float(os.environ["SIGNOFF_DEPTH"])


def top_level():
    """The macro's top level without its includes, since the header and netlist bring the cells."""
    text = (ROOT / "circuit" / "regenslicer.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def extracted_top(setting):
    """True where signoff's netlist holds the whole macro, extracted flat.

    A missing netlist is left to the simulation, which then fails on its include.
    """
    path = Path(setting.netlist)
    if not path.is_file():
        return False
    text = path.read_text().lower()
    return re.search(r"^\.subckt\s+regenslicer\s", text, re.MULTILINE) is not None


def flat_names(body):
    """Inner nets of the flat macro, as in xdut.xenv_pump for xdut.xenv.pump."""
    return re.sub(r"\bxdut\.((?:\w+\.)+\w+)", lambda match: "xdut." + match.group(1).replace(".", "_"), body)


def simulate(setting, name, body, kit=True):
    """Runs one deck in the run folder and returns its printed figures."""
    deck = setting.folder / f"{name}.sp"
    parts = [f"{name} run"]
    if kit:
        parts += [f".include {setting.header}", f".include {setting.netlist}"]
        if extracted_top(setting):
            body = flat_names(body)
        else:
            parts.append(top_level())
    parts.append(body.strip())
    parts.append(".end")
    deck.write_text("\n".join(parts) + "\n")
    (setting.folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (setting.folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().lstrip().startswith(("error", "fatal"))]
    if result.returncode or errors:
        raise BenchError(f"{name} run failed ({errors[0] if errors else 'exit ' + str(result.returncode)}), see {name}.log")
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def needed(figures, run, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"the {run} run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def columns(setting, record, names):
    try:
        data = read(setting.folder / record, names)
    except RecordError as error:
        raise BenchError(str(error)) from None
    return {key: np.asarray(value) for key, value in data.items()}


# tank

def tank_run(setting):
    body = f"""
.param amp={setting.amp}
.include {ROOT}/benches/carrier.spice
cmacro_estimate rf 0 {{cmacro}}
vmod mod 0 pwl(0 1 3u 1 3.1u 0)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 4.5u 0 0.5n
wrdata tank.dat v(rf)
.endc
"""
    simulate(setting, "tank", body, kit=False)
    data = columns(setting, "tank.dat", ["rf"])
    period = 1 / 13.56e6
    starts = np.arange(3.1e-6, 4.5e-6 - period, period)
    peaks = np.array([np.max(np.abs(data["rf"][(data["time"] >= start) & (data["time"] < start + period)])) for start in starts])
    before = np.max(np.abs(data["rf"][(data["time"] > 2.5e-6) & (data["time"] < 3e-6)]))
    keep = (peaks < 0.8 * before) & (peaks > 0.05 * before)
    if keep.sum() < 4:
        raise BenchError("the tank run's fall has too few cycles to fit")
    slope = np.polyfit(starts[keep], np.log(peaks[keep]), 1)[0]
    return {"tank_tau_us": -1e6 / slope}


# detector

ENV_LEVELS = [0.0, 0.005, 0.01, 0.02, 0.035, 0.05, 0.075] + [round(0.1 + 0.05 * step, 3) for step in range(23)]


def detector_run(setting):
    sweeps = "\n".join(f"alter venv dc = {level}\ndc vpump -1.0 2.0 0.01\nwrdata grid_{index}.dat i(vpump) i(venv)"
                        for index, level in enumerate(ENV_LEVELS))

    # currents of the detector alone, with its bias, on a grid of pump and env
    body = f"""
vsupply vdd 0 {{vdd}}
xref pbias nbias vdd 0 beta_reference
xenv rf env nbias vdd 0 envelope_detector
vrf rf 0 dc 0
vpump xenv.pump 0 dc 0.2
venv env 0 dc 0.3
.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
"""
    simulate(setting, "detector", body)

    # capacitances with the next stages on env
    body = f"""
vsupply vdd 0 {{vdd}}
xdut rf dout test tin tavg vdd 0 regenslicer
vrf rf 0 dc 0
vpump xdut.xenv.pump 0 dc 0.2
venv xdut.env 0 dc 0.3
vtest test 0 0
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f
.control
alter @venv[acmag] = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let env_pf = -imag(i(venv))/(2*pi*{FREQUENCY})*1e12
print env_pf
alter @venv[acmag] = 0
alter @vpump[acmag] = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let pump_pf = -imag(i(vpump))/(2*pi*{FREQUENCY})*1e12
let coupling_pf = imag(i(vrf))/(2*pi*{FREQUENCY})*1e12
print pump_pf coupling_pf
.endc
"""
    figures = simulate(setting, "detector_ac", body)
    env_pf, pump_pf, coupling_pf = needed(figures, "detector_ac", "env_pf", "pump_pf", "coupling_pf")

    # i() of a source is the current from the circuit into its + node, so the current into pump or env
    pump_rows, env_rows = [], []
    for index in range(len(ENV_LEVELS)):
        sweep = columns(setting, f"grid_{index}.dat", ["i(vpump)", "i(venv)"])
        pump_rows.append(sweep["i(vpump)"])
        env_rows.append(sweep["i(venv)"])
    pump = sweep["time"]
    if any(len(row) != len(pump) for row in pump_rows + env_rows):
        raise BenchError("the detector's sweeps are not of one length")
    return {"coupling_pf": coupling_pf, "pump_pf": pump_pf, "env_pf": env_pf,
            "pump_iv": {"env": ENV_LEVELS, "pump": pump, "current": np.array(pump_rows)},
            "env_iv": {"env": ENV_LEVELS, "pump": pump, "current": np.array(env_rows)}}


# averaging filter

# the well diodes that the extraction lacks
WELLS = ROOT / "benches" / "average_wells.spice"

AVERAGER_LOADS = f"""
.include {WELLS}
vsupply vdd 0 {{vdd}}
xmux test env tin avg tavg env_sel vdd 0 test_mux
xavg env_sel avg pbias vdd 0 averaging_filter
xwells env_sel avg 0 average_wells
xcmp env_sel avg dout pbias vdd 0 comparator
rtest test 0 1k
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f
* a 1e15 ohm shunt on every node gives the pseudo-resistor's middle node a dc path
.option gmin=1e-15 rshunt=1e15
"""


def averager_run(setting, level):
    up, down = level + 0.2, max(level - 0.2, 0.05)
    body = f"""
{AVERAGER_LOADS}
xref pbias nbias vdd 0 beta_reference
venv env 0 dc {level} pwl(0 {level} 5u {level} 5.1u {up} 45u {up} 45.1u {down} 90u {down})
.nodeset v(avg)={level}
.control
set wr_singlescale
set wr_vecnames
* klu, because the default solver fails to converge at this gmin on some corners
option klu
op
if length(v(avg)) <> 1
  echo Error: the averager's operating point did not run
  quit
end
let follower_dc_error_mv = (v(avg) - v(env_sel))*1000
print follower_dc_error_mv
alter @venv[acmag] = 1
ac dec 20 0.01 1e5
wrdata follower_ac.dat vm(avg)
tran 20n 90u 0 50n
wrdata follower_steps.dat v(env_sel) v(avg)
.endc
"""
    figures = simulate(setting, "averager", body)
    dc_error, = needed(figures, "averager", "follower_dc_error_mv")
    if abs(dc_error) > 20:
        raise BenchError(f"the averager's operating point is not the follower's own (avg {dc_error:.1f} mV off env_sel)")
    response = columns(setting, "follower_ac.dat", ["vm(avg)"])
    gain = response["vm(avg)"] / response["vm(avg)"][0]
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if not below.size or below[0] == 0:
        raise BenchError("the averager's response has no -3 dB point in the swept range")
    index = below[0]
    corner = np.exp(np.interp(-1 / math.sqrt(2), [-gain[index - 1], -gain[index]],
                              np.log([response["time"][index - 1], response["time"][index]])))
    tau = 1 / (2 * math.pi * corner)
    steps = columns(setting, "follower_steps.dat", ["v(env_sel)", "v(avg)"])

    def rate(start, end):
        window = (steps["time"] >= start) & (steps["time"] <= end)
        slope = np.polyfit(steps["time"][window], steps["v(avg)"][window], 1)[0]
        error = np.mean(steps["v(env_sel)"][window] - steps["v(avg)"][window]) + dc_error * 1e-3
        return slope, error

    up = rate(15e-6, 40e-6)
    down = rate(55e-6, 85e-6)
    return {"follower_tau_us": tau * 1e6, "follower_dc_error_mv": dc_error,
            "follower_rate_up_mv_per_us": up[0] * 1e-3, "follower_error_up_mv": up[1] * 1e3,
            "follower_rate_down_mv_per_us": -down[0] * 1e-3, "follower_error_down_mv": down[1] * 1e3}


def pseudo_resistor():
    """The pseudo-resistor's two devices as the averaging filter's netlist writes them."""
    lines = [line.split("$")[0].strip() for line in (ROOT / "circuit" / "averaging_filter.spice").read_text().splitlines()
             if line.startswith("xmr")]
    if len(lines) != 2:
        raise BenchError(f"circuit/averaging_filter.spice holds {len(lines)} pseudo-resistor devices (xmr...), not 2")
    return "\n".join(lines)


STEP = 0.005

# the sweep is judged by its points alone. the messages of ngspice's convergence aids differ between
# hosts on the same deck, and an abandoned sweep leaves points missing


def sweep_problem(sweep, values, start, stop, step):
    """Why a dc sweep has no solution at some point, or None when every point is present and finite."""
    # ngspice steps from start and stops at the last point that does not pass stop
    expected = math.floor((stop - start) / step + 1e-6) + 1
    last = start + (expected - 1) * step
    if len(sweep) != expected or len(values) != expected:
        return f"holds {len(sweep)} of its {expected} points"
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        return "holds a point that is not a number"
    if abs(sweep[0] - start) > step / 10 or abs(sweep[-1] - last) > step / 10:
        return f"runs from {sweep[0]:.4f} to {sweep[-1]:.4f} V instead of {start:.4f} to {last:.4f} V"
    return None


def averager_off_run(setting, level):
    """Pseudo-resistor current against its voltage, and the capacitance on avg with the follower's tail off."""
    start, stop = round(max(level - 0.3, 0.02), 4), round(level + 0.3, 4)
    # the pair alone, because with the tail off the follower's stack floats, and at 0 C the sweep of the
    # whole filter fails to converge and falls back to transient operating points. no rshunt here: at
    # 0 C it put the pair's middle node on a false branch with 0.2 nA flowing
    body = f"""
.option gmin=1e-15
.include {WELLS}
{pseudo_resistor()}
xwells in avg 0 average_wells
vin in 0 dc {level}
vavg avg 0 dc {level}
.control
set wr_singlescale
set wr_vecnames
option klu
dc vavg {start:.4f} {stop:.4f} {STEP}
wrdata pseudo.dat i(vavg)
.endc
"""
    simulate(setting, "pseudo", body)
    sweep = columns(setting, "pseudo.dat", ["i(vavg)"])
    problem = sweep_problem(sweep["time"], sweep["i(vavg)"], start, stop, STEP)
    if problem:
        raise BenchError(f"the pseudo-resistor's sweep {problem}, see pseudo.log")
    difference = level - sweep["time"]
    order = np.argsort(difference)
    difference, current = difference[order], sweep["i(vavg)"][order]

    # the current at zero difference is leakage, which the follower's dc error already holds
    current = current - np.interp(0.0, difference, current)

    body = f"""
.include {WELLS}
vsupply vdd 0 {{vdd}}
xavg env avg vdd vdd 0 averaging_filter
xwells env avg 0 average_wells
venv env 0 dc {level}
vavg avg 0 dc {level} ac 1
.control
ac lin 1 1e3 1e3
let average_pf = -imag(i(vavg))/(2*pi*1e3)*1e12
print average_pf
.endc
"""
    average_pf, = needed(simulate(setting, "averager_off", body), "averager_off", "average_pf")
    return {"average_pf": average_pf, "pseudo_iv": {"voltage": difference, "current": current}}


# comparator

COMPARATOR_LOADS = """
vsupply vdd 0 {vdd}
xref pbias nbias vdd 0 beta_reference
xcmp inp inn out pbias vdd 0 comparator
cw_out out 0 8f
vflop vflop 0 {vdd}
rclock 0 clock 200
xflop clock out 0 0 vflop vflop q sky130_fd_sc_hd__dfxtp_1
cq q 0 2f
"""


def comparator_runs(setting, level):
    slope = 1e3
    body = f"""
{COMPARATOR_LOADS}
vinn inndrive 0 {level}
rinn inndrive inn 100k
cinn inn 0 3p
vinp inpdrive 0 pwl(0 {level + 0.05} 10u {level + 0.05} 210u {level - 0.15} 410u {level + 0.05})
rinp inpdrive inp 20k
cinp inp 0 0.3p
.control
set wr_singlescale
set wr_vecnames
tran 50n 410u 0 0.2u
wrdata comparator_ramp.dat v(inp) v(out)
.endc
"""
    simulate(setting, "comparator_ramp", body)
    data = columns(setting, "comparator_ramp.dat", ["v(inp)", "v(out)"])
    try:
        falling, rising = ramp.trips(list(data["time"]), list(data["v(inp)"]), list(data["v(out)"]), setting.vdd)
    except RecordError as error:
        raise BenchError(f"comparator ramp: {error}") from None
    entries = {"ramp_slope_mv_per_us": slope * 1e-3, "trip_fall_ramp_mv": (level - falling) * 1e3,
               "hysteresis_ramp_mv": (rising - falling) * 1e3}

    # steps from 15 mV short of each trip to the overdrive past it
    points, steps, time = [(0, level + 0.05)], [], 10e-6
    for overdrive in OVERDRIVES_MV:
        for edge, before, after in (("fall", falling + 0.015, falling - overdrive * 1e-3),
                                    ("rise", rising - 0.015, rising + overdrive * 1e-3)):
            points += [(time, before), (time + 6e-6, before), (time + 6.01e-6, after), (time + 20e-6, after)]
            steps.append((edge, overdrive, time + 6.005e-6, time + 20e-6))
            time += 20.01e-6
    wave = " ".join(f"{when:.9g} {value:.6f}" for when, value in points)
    body = f"""
{COMPARATOR_LOADS}
vinn inndrive 0 {level}
rinn inndrive inn 100k
cinn inn 0 3p
vinp inpdrive 0 pwl({wave})
rinp inpdrive inp 20k
cinp inp 0 0.3p
.control
set wr_singlescale
set wr_vecnames
tran 10n {time:.9g} 0 20n
wrdata comparator_steps.dat v(inp) v(out)
.endc
"""
    simulate(setting, "comparator_steps", body)
    data = columns(setting, "comparator_steps.dat", ["v(inp)", "v(out)"])
    delays = {"fall": ([], []), "rise": ([], [])}
    for edge, overdrive, start, end in steps:
        window = (data["time"] >= start - 5e-6) & (data["time"] <= end)
        direction = +1 if edge == "fall" else -1
        found = crossings(list(data["time"][window]), list(data["v(out)"][window]), setting.vdd / 2, direction)
        if found and found[0] < start:
            raise BenchError(f"comparator steps: out switched before the {edge} step of {overdrive} mV")
        if found:
            delays[edge][0].append(overdrive)
            delays[edge][1].append((found[0] - start) * 1e6)
    for edge, (overdrive, delay) in delays.items():
        if len(overdrive) < 3 or overdrive[-1] != OVERDRIVES_MV[-1]:
            raise BenchError(f"comparator steps: the {edge} decision answered only at {overdrive} mV")
        entries[f"delay_{edge}_us"] = {"overdrive_mv": overdrive, "delay_us": delay}
    return entries, falling


def noise_run(setting, doubler, level, falling):
    """Input-referred noise at the falling trip, from .noise with env held by the series diode."""
    pump = brentq(lambda level: float(doubler.lookup(doubler.env_table, level, falling)), falling, falling + 1.0)
    body = f"""
vsupply vdd 0 {{vdd}}
xdut rf dout test tin tavg vdd 0 regenslicer
vrf rf 0 dc 0
vpump xdut.xenv.pump 0 dc {pump:.6f} ac 1
vavg xdut.avg 0 dc {level:.6f}
vtest test 0 0
ctin tin 0 1p
ctavg tavg 0 1p
cdout dout 0 5f
.control
set wr_singlescale
set wr_vecnames
op
let env_mv = v(xdut.env)*1000
print env_mv
ac dec 20 10 1e9
let gain = vm(xdut.xcmp.left, xdut.xcmp.right)
wrdata noise_gain.dat gain
noise v(xdut.xcmp.left, xdut.xcmp.right) vpump dec 10 10 1e9
setplot noise2
print onoise_total
.endc
"""
    figures = simulate(setting, "noise", body)
    env_mv, total = needed(figures, "noise", "env_mv", "onoise_total")
    response = columns(setting, "noise_gain.dat", ["gain"])
    gain = response["gain"]
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if gain[0] <= 0 or total <= 0 or not below.size:
        raise BenchError("the noise run gave no gain, no noise or no corner of the gain")
    corner = response["time"][below[0]]
    return {"noise_mv_rms": total / gain[0] * 1e3, "noise_tau_us": 1e6 / (2 * math.pi * corner)}, env_mv


# transistors

def notch_deck(setting):
    """The notch bench's deck for a 3 us notch at the setting's coil level and depth, without its title and end."""
    text = (ROOT / "benches" / "notch.sp").read_text()
    lines = []
    for line in text.splitlines()[1:]:
        if line.startswith(".include ../circuit/"):
            continue
        if line.startswith(".include "):
            line = f".include {ROOT}/benches/{line.split()[1]}"
        if line.startswith(".param amp="):
            line = f".param amp={setting.amp} depth={setting.depth} width=3"
        if line.strip() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def notch_run(setting):
    """The notch bench's own deck, with the corner's header and netlist, for the transistors' pulse width."""
    figures = simulate(setting, "notch", notch_deck(setting))
    needed(figures, "notch", "rf_peak_mv", "avg_preset_mv")
    try:
        width, count = pulses.notch_width(setting.folder / "notch.dat", setting.vdd)
    except RecordError as error:
        raise BenchError(f"notch run: {error}") from None
    if count != 1:
        raise BenchError(f"the transistors gave {count} pulses for the notch")
    return width, figures


def arrays(entries):
    return {name: {key: np.asarray(column, dtype=float) for key, column in value.items()} if isinstance(value, dict) else value
            for name, value in entries.items()}


def main():
    try:
        setting = Setting()
        entries = tank_run(setting)
        entries.update(detector_run(setting))
        doubler = model.Doubler.from_parameters(arrays(entries))
        _, idle = doubler.steady(setting.amp)
        entries.update(averager_run(setting, idle))
        entries.update(averager_off_run(setting, idle))
        level = idle + entries["follower_dc_error_mv"] * 1e-3
        comparator, falling = comparator_runs(setting, level)
        entries.update(comparator)
        noise, env_mv = noise_run(setting, doubler, level, falling)
        entries.update(noise)
        model.write(setting.folder / "parameters.json", entries)
        values = model.load(setting.folder / "parameters.json")
        transistor_width, transistor = notch_run(setting)
    except (BenchError, model.ParameterError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    macro = model.Macro(values)
    comparator = macro.comparator
    width = model.notch_pulse_width(macro, setting.amp, setting.depth)
    short_width = model.notch_pulse_width(macro, setting.amp, setting.depth, width=2e-6)
    rate, bits, tail, margin = model.bit_error_rate(macro, setting.amp, setting.depth)
    acquisition = model.acquisition_time(macro, setting.amp, setting.depth)
    limit = model.drift_limit(macro, setting.amp)
    drift, drift_bits = model.drift_errors(macro, setting.amp, setting.depth, 0.8 * limit)

    # block-run parameters, then the model's figures
    print(f"idle_env_mv = {idle * 1e3:.2f}")
    print(f"tank_tau_us = {values['tank_tau_us']:.4f}")
    print(f"env_pf = {values['env_pf']:.4f}")
    print(f"follower_tau_us = {values['follower_tau_us']:.1f}")
    print(f"trip_fall_static_mv = {comparator.trip_fall * 1e3:.2f}")
    print(f"hysteresis_static_mv = {comparator.hysteresis * 1e3:.2f}")
    print(f"delay_fall_20mv_us = {float(model.delay(comparator.fall_delays, 0.02)) * 1e6:.3f}")
    print(f"delay_rise_20mv_us = {float(model.delay(comparator.rise_delays, 0.02)) * 1e6:.3f}")
    print("noise: an estimate from .noise, integrated from 10 Hz to 1 GHz at the latch and referred to the input")
    print(f"noise_mv_rms = {values['noise_mv_rms']:.4f}")
    print(f"noise_env_mv = {env_mv:.2f}")
    print(f"transistor_width_us = {transistor_width * 1e6:.4f}")
    print(f"transistor_rf_peak_mv = {transistor['rf_peak_mv']:.1f}")
    print(f"model_width_us = {width * 1e6:.4f}")
    print(f"pw_error_us = {abs(width - transistor_width) * 1e6:.4f}")
    print(f"model_short_width_us = {short_width * 1e6:.4f}")
    print(f"ber = {rate:.4g}")
    print(f"ber_bits = {bits}")
    print(f"ber_tail = {tail:.4g}")
    print(f"ber_margin_sigma = {margin:.1f}")
    print(f"acquisition_us = {acquisition * 1e6:.1f}")
    print(f"drift_limit_v_per_ms = {limit * 1e-3:.4f}")
    print(f"drift_errors = {drift}")
    print(f"drift_bits = {drift_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
