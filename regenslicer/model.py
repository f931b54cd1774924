"""Behavioural model of the macro: the tank, the doubler, the average and the comparator.

Every parameter comes from a block run at the corner being modelled, through a parameter file that
python3 -m regenslicer.model_bench writes. The comparator's input noise is an estimate from .noise.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import erfc

from . import pulses

# name: (unit, block run that gives it)
PARAMETERS = {
    "tank_tau_us": ("us", "tank"),
    "coupling_pf": ("pF", "detector"),
    "pump_pf": ("pF", "detector"),
    "env_pf": ("pF", "detector"),
    "pump_iv": ("V, V, A", "detector"),
    "env_iv": ("V, V, A", "detector"),
    "follower_tau_us": ("us", "averager"),
    "follower_rate_up_mv_per_us": ("mV/us", "averager"),
    "follower_error_up_mv": ("mV", "averager"),
    "follower_rate_down_mv_per_us": ("mV/us", "averager"),
    "follower_error_down_mv": ("mV", "averager"),
    "follower_dc_error_mv": ("mV", "averager"),
    "average_pf": ("pF", "averager_off"),
    "pseudo_iv": ("V, A", "averager_off"),
    "ramp_slope_mv_per_us": ("mV/us", "comparator_ramp"),
    "trip_fall_ramp_mv": ("mV", "comparator_ramp"),
    "hysteresis_ramp_mv": ("mV", "comparator_ramp"),
    "delay_fall_us": ("mV, us", "comparator_steps"),
    "delay_rise_us": ("mV, us", "comparator_steps"),
    "noise_mv_rms": ("mV", "comparator_noise"),
    "noise_tau_us": ("us", "comparator_noise"),
}

STEP = 10e-9
PHASES = 64
CURRENT_SCALE = 1e-15


class ParameterError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


def _finite(values, name, path):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{path}: {name} holds a value that is not a finite number")
    return array


def load(path):
    """Parameters as {name: value}; a table is a dict of arrays. Fails on any missing or garbled entry."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        raw = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: not a parameter file (no table of parameters)")
    values = {}
    for name, (unit, _) in PARAMETERS.items():
        entry = raw.get(name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise ParameterError(f"{path}: parameter {name} is missing")
        if entry.get("unit") != unit:
            raise ParameterError(f"{path}: parameter {name} is in {entry.get('unit')!r}, expected {unit!r}")
        value = entry["value"]
        try:
            if isinstance(value, dict):
                values[name] = {key: _finite(column, f"{name}.{key}", path) for key, column in value.items()}
            else:
                values[name] = float(_finite([value], name, path)[0])
        except (TypeError, ValueError):
            raise ParameterError(f"{path}: parameter {name} is not numeric") from None
    _check_tables(values, path)
    return values


def _check_tables(values, path):
    shapes = {"pseudo_iv": ("voltage", "current"), "delay_fall_us": ("overdrive_mv", "delay_us"),
              "delay_rise_us": ("overdrive_mv", "delay_us")}
    for name, (x, y) in shapes.items():
        table = values[name]
        if not isinstance(table, dict) or set(table) != {x, y} or table[x].shape != table[y].shape:
            raise ParameterError(f"{path}: parameter {name} must hold {x} and {y} of equal length")
        if table[x].size < 2 or np.any(np.diff(table[x]) <= 0):
            raise ParameterError(f"{path}: parameter {name} needs {x} rising over two points or more")
    for name in ("pump_iv", "env_iv"):
        table = values[name]
        if not isinstance(table, dict) or set(table) != {"env", "pump", "current"}:
            raise ParameterError(f"{path}: parameter {name} must hold env, pump and current")
        if table["current"].shape != (table["env"].size, table["pump"].size):
            raise ParameterError(f"{path}: parameter {name}'s current is not env by pump")
        for axis in ("env", "pump"):
            if table[axis].size < 2 or np.any(np.diff(table[axis]) <= 0):
                raise ParameterError(f"{path}: parameter {name} needs {axis} rising over two points or more")
    for name in ("tank_tau_us", "coupling_pf", "pump_pf", "env_pf", "follower_tau_us",
                 "follower_rate_up_mv_per_us", "follower_rate_down_mv_per_us", "follower_error_up_mv", "average_pf",
                 "ramp_slope_mv_per_us", "trip_fall_ramp_mv", "hysteresis_ramp_mv", "noise_tau_us"):
        if values[name] <= 0:
            raise ParameterError(f"{path}: parameter {name} must be positive")
    if values["noise_mv_rms"] < 0:
        raise ParameterError(f"{path}: parameter noise_mv_rms is negative")
    for name in ("delay_fall_us", "delay_rise_us"):
        if np.any(values[name]["delay_us"] <= 0) or np.any(values[name]["overdrive_mv"] <= 0):
            raise ParameterError(f"{path}: parameter {name} must be positive throughout")


def write(path, entries):
    """Parameter file from {name: value}, with each name's unit and block run."""
    table = {}
    for name, value in entries.items():
        unit, run = PARAMETERS[name]
        if isinstance(value, dict):
            value = {key: np.asarray(column, dtype=float).tolist() for key, column in value.items()}
        table[name] = {"value": value, "unit": unit, "run": run}
    Path(path).write_text(json.dumps(table, indent=1) + "\n")


# stimulus

def notch_modulation(time, starts, width, depth, edge=100e-9):
    """Carrier modulation: 1 outside notches, 1 - depth inside, with linear edges centred on each boundary."""
    inside = np.zeros_like(time)
    for start in starts:
        inside += np.clip((time - start) / edge + 0.5, 0, 1) - np.clip((time - start - width) / edge + 0.5, 0, 1)
    return 1 - depth * inside


def bit_starts(bits, period=16e-6, first=20e-6):
    return [first + index * period for index, bit in enumerate(bits) if bit]


# tank and doubler

@dataclass
class Doubler:
    """Cycle-averaged Dickson doubler.

    The pump sits at its mean vp plus swing times the tank amplitude times cos(phase). The detector's
    static currents into pump and into env, taken on a grid of both voltages, are averaged over a
    carrier cycle:
        pump_c dvp/dt = <i_pump(pump, env)>
        env_c  denv/dt = <i_env(pump, env)>
    i_pump holds the clamp and the series diode, i_env the series diode and the bleed, each with its
    reverse leakage. Without carrier, env falls at i_env / env_c, which is the bleed and its loss of
    headroom near 0 V.
    """

    tank_tau: float
    swing: float
    pump_c: float
    env_c: float
    pump_table: tuple
    env_table: tuple

    @classmethod
    def from_parameters(cls, values):
        def table(name):
            grid = values[name]
            return grid["env"], grid["pump"], np.arcsinh(grid["current"] / CURRENT_SCALE)

        return cls(tank_tau=values["tank_tau_us"] * 1e-6,
                   swing=values["coupling_pf"] / values["pump_pf"],
                   pump_c=values["pump_pf"] * 1e-12,
                   env_c=values["env_pf"] * 1e-12,
                   pump_table=table("pump_iv"), env_table=table("env_iv"))

    @staticmethod
    def lookup(table, pump, env):
        """Current from a table, straight between grid points in arcsinh(current / 1 fA)."""
        levels, grid, scaled = table
        upper = int(np.clip(np.searchsorted(levels, env), 1, len(levels) - 1))
        share = min(max((env - levels[upper - 1]) / (levels[upper] - levels[upper - 1]), 0.0), 1.0)
        low = np.interp(pump, grid, scaled[upper - 1])
        high = np.interp(pump, grid, scaled[upper])
        return CURRENT_SCALE * np.sinh(low + share * (high - low))

    def currents(self, amplitude, pump_mean, env):
        """(into pump, into env) averaged over one carrier cycle."""
        pump = pump_mean + self.swing * amplitude * COSINES
        return self.lookup(self.pump_table, pump, env).mean(), self.lookup(self.env_table, pump, env).mean()

    def bleed_current(self, env, pump=0.0):
        """Current that leaves env without carrier, with the pump at rest."""
        return -float(self.lookup(self.env_table, pump, env))

    def derivatives(self, amplitude_target, state):
        amplitude, pump_mean, env = state
        into_pump, into_env = self.currents(amplitude, pump_mean, env)
        return (amplitude_target - amplitude) / self.tank_tau, into_pump / self.pump_c, into_env / self.env_c

    def steady(self, amplitude):
        """(pump mean, env) where no net current flows into either node at a constant amplitude."""
        levels, grid, _ = self.pump_table

        def pump_for(env):
            return brentq(lambda vp: self.currents(amplitude, vp, env)[0],
                          grid[0] + self.swing * amplitude, grid[-1] - self.swing * amplitude, xtol=1e-7)

        def into_env(env):
            return self.currents(amplitude, pump_for(env), env)[1]

        env = brentq(into_env, levels[0] + 1e-4, levels[-1], xtol=1e-7)
        return pump_for(env), env

    def run(self, time, amplitude_target, start):
        """Tank amplitude, pump mean and env on the given time grid, from start = (amplitude, pump, env).

        The target is taken as straight between its bends, and each straight piece is one integration.
        """
        bends = np.nonzero(np.abs(np.diff(amplitude_target, 2)) > 1e-9)[0] + 1
        edges = np.unique(np.concatenate(([0], bends, [len(time) - 1])))
        states = np.empty((3, len(time)))
        states[:, 0] = start
        for first, last in zip(edges[:-1], edges[1:]):
            begin, end = time[first], time[last]
            target_begin, target_end = amplitude_target[first], amplitude_target[last]

            def right(t, state):
                return self.derivatives(target_begin + (target_end - target_begin) * (t - begin) / (end - begin), state)

            solution = solve_ivp(right, (begin, end), states[:, first], method="LSODA",
                                 t_eval=time[first:last + 1], max_step=2e-6, rtol=1e-6, atol=1e-8)
            if not solution.success:
                raise RuntimeError(f"the doubler's integration failed: {solution.message}")
            states[:, first:last + 1] = solution.y
        return states


COSINES = np.cos(np.linspace(0, 2 * np.pi, PHASES, endpoint=False))


# average

@dataclass
class Average:
    """Follower in parallel with the pseudo-resistor, on the averaging capacitor.

    The follower's input unit faces a stack of eight, so it sources up to ratio times the current that
    it can sink, and in weak inversion its output, with e the error env + dc_error - avg, is
        davg/dt = sink * (exp(e / slope) - 1) / (1 + exp(e / slope) / ratio) + i_pseudo(env - avg) / c_avg
    sink, ratio and slope follow from the small-signal time constant and the rates on two large steps.
    """

    sink: float
    ratio: float
    slope: float
    dc_error: float
    capacitance: float
    pseudo: tuple

    @classmethod
    def from_parameters(cls, values):
        table = values["pseudo_iv"]
        sink, ratio, slope = follower_constants(
            values["follower_tau_us"] * 1e-6,
            values["follower_rate_up_mv_per_us"] * 1e3, values["follower_error_up_mv"] * 1e-3,
            values["follower_rate_down_mv_per_us"] * 1e3, values["follower_error_down_mv"] * 1e-3)
        return cls(sink=sink, ratio=ratio, slope=slope, dc_error=values["follower_dc_error_mv"] * 1e-3,
                   capacitance=values["average_pf"] * 1e-12, pseudo=(table["voltage"], table["current"]))

    def follower(self, error):
        grow = np.exp(np.clip(error / self.slope, -60, 60))
        return self.sink * (grow - 1) / (1 + grow / self.ratio)

    def rate(self, env, avg):
        return self.follower(env + self.dc_error - avg) + np.interp(env - avg, *self.pseudo) / self.capacitance

    def run(self, time, env, start):
        voltage, current = (list(map(float, column)) for column in self.pseudo)
        low, spacing, last = voltage[0], (voltage[-1] - voltage[0]) / (len(voltage) - 1), len(voltage) - 2
        sink, ratio, slope, dc_error, capacitance = self.sink, self.ratio, self.slope, self.dc_error, self.capacitance
        steps = np.diff(time).tolist()
        levels = env.tolist()
        avg = [float(start)]
        for index, step in enumerate(steps):
            level, now = levels[index], avg[-1]
            grow = math.exp(min(max((level + dc_error - now) / slope, -60.0), 60.0))
            place = min(max((level - now - low) / spacing, 0.0), last + 0.999999)
            cell = int(place)
            pseudo = current[cell] + (place - cell) * (current[cell + 1] - current[cell])
            avg.append(now + step * (sink * (grow - 1) / (1 + grow / ratio) + pseudo / capacitance))
        return np.array(avg)


def follower_constants(tau, rate_up, error_up, rate_down, error_down):
    """(sink, ratio, slope) of the follower from its time constant and the rates at two errors (up > 0 > down)."""
    sink, ratio = rate_down, max(rate_up / rate_down, 1.5)
    for _ in range(200):
        slope = sink * tau / (1 + 1 / ratio)
        grow_down = math.exp(max(error_down / slope, -60))
        sink = rate_down * (1 + grow_down / ratio) / (1 - grow_down)
        grow_up = math.exp(min(error_up / slope, 60))
        excess = sink * (grow_up - 1) / rate_up - 1
        if excess <= 0:
            raise ValueError("the follower's upward rate exceeds what its sink current and slope allow")
        ratio = grow_up / excess
    return sink, ratio, sink * tau / (1 + 1 / ratio)


# comparator

@dataclass
class Comparator:
    """Hysteresis comparator whose decision takes a delay set by its overdrive.

    Past a trip point the decision progresses at 1 / delay(overdrive) a second and the output flips when
    the progress reaches 1; it restarts from zero whenever the input goes back across. The falling trip
    lies trip_fall below avg and the rising one hysteresis above the falling one. Both are the static
    trips, the ramp's trips less the lag that the same delays give on the ramp.
    """

    trip_fall: float
    hysteresis: float
    fall_delays: tuple
    rise_delays: tuple
    noise_rms: float
    noise_tau: float

    @classmethod
    def from_parameters(cls, values):
        def table(name):
            return np.log(values[name]["overdrive_mv"] * 1e-3), np.log(values[name]["delay_us"] * 1e-6)

        fall, rise = table("delay_fall_us"), table("delay_rise_us")
        slope = values["ramp_slope_mv_per_us"] * 1e3
        fall_lag, rise_lag = ramp_lag(fall, slope), ramp_lag(rise, slope)
        return cls(trip_fall=values["trip_fall_ramp_mv"] * 1e-3 - fall_lag,
                   hysteresis=values["hysteresis_ramp_mv"] * 1e-3 - fall_lag - rise_lag,
                   fall_delays=fall, rise_delays=rise,
                   noise_rms=values["noise_mv_rms"] * 1e-3, noise_tau=values["noise_tau_us"] * 1e-6)

    def run(self, time, env, avg, noise=None, high=False):
        """Output levels (0 or 1), one column a noise lane when noise has a second axis."""
        level = env if noise is None else (env + noise if noise.ndim == 1 else env[:, None] + noise)
        falling_trip = avg - self.trip_fall if level.ndim == 1 else (avg - self.trip_fall)[:, None]
        fall_overdrive = falling_trip - level
        rise_overdrive = level - falling_trip - self.hysteresis
        steps = np.diff(time, prepend=time[0])
        steps = steps if level.ndim == 1 else steps[:, None]
        fall_gain = np.where(fall_overdrive > 0, steps / delay(self.fall_delays, fall_overdrive), -1.0)
        rise_gain = np.where(rise_overdrive > 0, steps / delay(self.rise_delays, rise_overdrive), -1.0)
        if level.ndim == 1:
            return np.array(_decide(fall_gain.tolist(), rise_gain.tolist(), bool(high)), dtype=np.int8)
        out = np.full(level.shape[1], bool(high))
        progress = np.zeros(level.shape[1])
        levels = np.empty(level.shape, dtype=np.int8)
        for index in range(len(time)):
            gain = np.where(out, rise_gain[index], fall_gain[index])
            progress = np.where(gain < 0, 0.0, progress + gain)
            flips = progress >= 1
            out ^= flips
            progress[flips] = 0.0
            levels[index] = out
        return levels


def _decide(fall_gain, rise_gain, high):
    """Output levels of one lane from the progress that each sample adds (negative: back across the trip)."""
    levels, progress = [], 0.0
    for fall, rise in zip(fall_gain, rise_gain):
        gain = rise if high else fall
        progress = 0.0 if gain < 0 else progress + gain
        if progress >= 1:
            high, progress = not high, 0.0
        levels.append(int(high))
    return levels


def delay(table, overdrive):
    """Delay at the given overdrive, log-log between the table's points and a power law below its first."""
    log_overdrive, log_delay = table
    safe = np.log(np.maximum(overdrive, 1e-7))
    inside = np.interp(safe, log_overdrive, log_delay)
    slope = (log_delay[1] - log_delay[0]) / (log_overdrive[1] - log_overdrive[0])
    below = log_delay[0] + slope * (safe - log_overdrive[0])
    return np.exp(np.minimum(np.where(safe < log_overdrive[0], below, inside), 0.0))


def ramp_lag(table, slope):
    """Overdrive at which a ramp of the given slope (V/s) flips the comparator, from its delays."""
    step = 1e-9
    progress, time = 0.0, 0.0
    while progress < 1:
        time += step
        progress += step / float(delay(table, slope * time))
        if time > 1e-3:
            raise RuntimeError("the comparator never flips on the ramp")
    return slope * time


def noise_sequence(samples, rms, tau, step, seed, lanes=None):
    """First-order low-pass Gaussian noise of the given rms, seeded."""
    generator = np.random.default_rng(seed)
    shape = (samples,) if lanes is None else (samples, lanes)
    white = generator.standard_normal(shape)
    decay = math.exp(-step / tau)
    noise = np.empty(shape)
    noise[0] = rms * white[0]
    scale = rms * math.sqrt(1 - decay ** 2)
    for index in range(1, samples):
        noise[index] = decay * noise[index - 1] + scale * white[index]
    return noise


# whole macro

class Macro:
    def __init__(self, values):
        self.doubler = Doubler.from_parameters(values)
        self.average = Average.from_parameters(values)
        self.comparator = Comparator.from_parameters(values)

    def envelope(self, time, amplitude_target, start=None):
        if start is None:
            pump, env = self.doubler.steady(amplitude_target[0])
            start = (amplitude_target[0], pump, env)
        return self.doubler.run(time, amplitude_target, start)

    def run(self, time, amplitude_target, noise=None, start=None, avg_start=None):
        """(env, avg, dout levels) for a tank amplitude target over time."""
        _, _, env = self.envelope(time, amplitude_target, start)
        avg = self.average.run(time, env, env[0] + self.average.dc_error if avg_start is None else avg_start)
        return env, avg, self.comparator.run(time, env, avg, noise)


def notch_pulse_width(macro, amp, depth, width=3e-6, end=28e-6):
    """Width of the output pulse for one notch at 20 us, as the notch bench reads it; 0 without a pulse."""
    time = np.arange(0, end, STEP)
    modulation = notch_modulation(time, [20e-6], width, depth)
    _, _, out = macro.run(time, amp * modulation)
    found = pulses.pulses(list(time), list(out.astype(float)), 1.0)
    notch_start, notch_end = 20e-6, 20e-6 + width
    inside = [pulse for pulse in found if notch_start <= pulse[0] <= notch_end + pulses.GRACE]
    if not inside or inside[0][1] is None:
        return 0.0
    return inside[0][1] - inside[0][0]


def bit_errors(time, modulation, out, first=20e-6):
    """Missed plus extra pulses against the notches of a record whose bits start at first."""
    found = pulses.notches(list(time), list(modulation))
    return sum(pulses.score(found, pulses.pulses(list(time), list(out.astype(float)), 1.0, start=first - 2e-6)))


def margins(macro, amp, depth, width=3e-6):
    """Smallest overdrive, in volts, that each decision of one notch has (trip, release, idle)."""
    time = np.arange(0, 40e-6, STEP)
    modulation = notch_modulation(time, [20e-6], width, depth)
    env, avg, _ = macro.run(time, amp * modulation)
    comparator = macro.comparator
    falling_trip = avg - comparator.trip_fall
    inside = (time > 20e-6) & (time < 20e-6 + width + 0.1e-6)
    trip = np.max(falling_trip[inside] - env[inside])
    after = time > 20e-6 + width + 4e-6
    release = np.min(env[after] - falling_trip[after] - comparator.hysteresis)
    idle = np.min(env[time < 19e-6] - falling_trip[time < 19e-6])
    return trip, release, idle


def bit_error_rate(macro, amp, depth, bits=64, lanes=32, seed=7, width=3e-6, period=16e-6):
    """(simulated errors over the bits decided, bits decided, analytic tail, smallest margin over the noise rms).

    One noise-free record of the given bits is shared by every lane, and each lane adds its own seeded
    noise sequence. The tail is the Gaussian probability that noise closes the smallest margin of a notch.
    """
    generator = np.random.default_rng(seed)
    pattern = generator.integers(0, 2, bits)
    pattern[0] = 1
    time = np.arange(0, 20e-6 + bits * period + 4e-6, STEP)
    starts = bit_starts(pattern, period)
    modulation = notch_modulation(time, starts, width, depth)
    env, avg, _ = macro.run(time, amp * modulation)
    comparator = macro.comparator
    noise = noise_sequence(len(time), comparator.noise_rms, comparator.noise_tau, STEP, seed, lanes)
    out = comparator.run(time, env, avg, noise)
    errors = sum(bit_errors(time, modulation, out[:, lane]) for lane in range(lanes))
    smallest = min(margins(macro, amp, depth, width))
    ratio = smallest / comparator.noise_rms if comparator.noise_rms > 0 else math.inf
    return errors / (bits * lanes), bits * lanes, 0.5 * erfc(ratio / math.sqrt(2)), ratio


def acquisition_time(macro, amp, depth, record=2e-3, longest=8e-3, width=3e-6, period=16e-6):
    """Time from carrier on, with every node at zero, to the start of the first bit after which all are recovered.

    The record repeats the pattern's frame and doubles, up to the longest, until the recovered run covers
    at least its last quarter.
    """
    frame = [1, 0, 1, 1, 0, 0, 1, 1]
    while True:
        pattern = (frame * (int(record / period) // 8 + 1))[:int(record / period)]
        time = np.arange(0, len(pattern) * period + 4e-6, STEP)
        starts = [index * period + 2e-6 for index, bit in enumerate(pattern) if bit]
        modulation = notch_modulation(time, starts, width, depth)
        _, avg, out = macro.run(time, amp * modulation, start=(0.0, 0.0, 0.0), avg_start=0.0)
        rises = [rise for rise, _ in pulses.pulses(list(time), list(out.astype(float)), 1.0, start=time[1])]
        good_since = None
        for index, bit in enumerate(pattern):
            count = sum(1 for rise in rises if index * period <= rise < (index + 1) * period)
            if count == bit and good_since is None:
                good_since = index * period
            elif count != bit:
                good_since = None
        if good_since is not None and good_since <= 0.75 * len(pattern) * period:
            return good_since
        if record >= longest:
            raise RuntimeError(f"the model recovers no lasting run of bits within {longest * 1e3:g} ms of carrier")
        record *= 2


def drift_limit(macro, amp, overdrive=0.02):
    """Fastest fall of the rf peak, in V/s, that avg follows with the falling trip still overdrive below env.

    The follower's sink sets it: avg lags a falling env by the error at which the follower sinks at env's rate.
    """
    _, env_low = macro.doubler.steady(amp - 0.01)
    _, env_high = macro.doubler.steady(amp + 0.01)
    gain = (env_high - env_low) / 0.02
    lag = macro.comparator.trip_fall - overdrive
    return -float(macro.average.follower(macro.average.dc_error - lag)) / gain


def drift_errors(macro, amp, depth, rate, swing=0.05, width=3e-6, period=16e-6):
    """(bit errors, bits) while the rf peak moves by swing at the given rate (V/s) towards 0.6 V and back."""
    other = amp + swing if amp < 0.6 else amp - swing
    leg = swing / rate
    bits = int((2 * leg + 40e-6) / period)
    pattern = ([1, 0, 1, 1, 0, 0, 1, 1] * (bits // 8 + 1))[:bits]
    time = np.arange(0, 20e-6 + bits * period + 4e-6, STEP)
    modulation = notch_modulation(time, bit_starts(pattern, period), width, depth)
    peak = np.interp(time, [0, 20e-6, 20e-6 + leg, 20e-6 + 2 * leg], [amp, amp, other, amp])
    _, _, out = macro.run(time, peak * modulation)
    return bit_errors(time, modulation, out), bits


# load modulation

def source_impedance_loads(c_tank, c_load, inductance, coil_resistance):
    """Impedance of the tank at rf, the coil in parallel with the tank capacitor and the macros' load."""
    def impedance(omega, switched=0.0):
        admittance = 1 / (1j * omega * inductance + coil_resistance) + 1j * omega * (c_tank + c_load) + switched
        return 1 / admittance
    return impedance


def modulation_indices(c_mod, switch_resistance=200.0, c_load=0.38e-12, c_tuned=0.15e-12, frequency=13.56e6,
                       inductance=1.5e-6, coil_resistance=6.4, source_resistance=1e3):
    """(source-current index, rf amplitude index), in percent, of C_mod switched on against off.

    The tank is tuned for c_tuned of macro load, as in the benches, and carries c_load of it in fact. The
    switch puts C_mod in series with its on resistance across the tank.
    """
    omega = 2 * np.pi * frequency
    c_tank = 1 / (omega ** 2 * inductance) - c_tuned
    tank = source_impedance_loads(c_tank, c_load, inductance, coil_resistance)
    switched = 1 / (switch_resistance + 1 / (1j * omega * c_mod))
    off, on = tank(omega), tank(omega, switched)
    current_off, current_on = 1 / (source_resistance + off), 1 / (source_resistance + on)
    rf_off, rf_on = abs(off * current_off), abs(on * current_on)
    return (100 * abs(current_on - current_off) / abs(current_off),
            100 * abs(rf_on - rf_off) / (rf_on + rf_off))


# the kit's cap_mim_m3_1: capacitance a um2 and the growth of each side, for typical, high and low passives
MIM = {"typical": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
C_MOD_SIDE = 22.0


def mim_capacitance(width, length, passives="typical"):
    per_area, growth = MIM[passives]
    return per_area * (width + growth) * (length + growth)
