import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0e

from regenslicer import model, model_bench, ramp, records

CASES = Path(__file__).parent / "cases"


def doubler(scale=1e-9, slope=0.04, bleed=40e-9, pump_c=4e-12, env_c=0.4e-12, tank_tau=0.13e-6):
    """A doubler of two ideal exponential diodes and a constant bleed, as grids of pump and env."""
    levels = np.linspace(0.0, 1.5, 31)
    pump = np.linspace(-1.5, 2.0, 701)
    clamp = scale * np.exp(-pump / slope)
    series = scale * np.exp((pump[None, :] - levels[:, None]) / slope)
    values = {"tank_tau_us": tank_tau * 1e6, "coupling_pf": pump_c * 1e12, "pump_pf": pump_c * 1e12,
              "env_pf": env_c * 1e12,
              "pump_iv": {"env": levels, "pump": pump, "current": clamp[None, :] - series},
              "env_iv": {"env": levels, "pump": pump, "current": series - bleed}}
    return model.Doubler.from_parameters(values)


# tank and doubler

def test_tank_step_rises_with_its_time_constant():
    stage = doubler(tank_tau=0.2e-6)
    time = np.arange(0, 1e-6, 5e-9)
    target = np.where(time > 0, 0.5, 0.0)
    amplitude, _, _ = stage.run(time, target, (0.0, 0.0, 0.0))
    assert amplitude[np.searchsorted(time, 0.2e-6)] == pytest.approx(0.5 * (1 - math.exp(-1)), rel=0.01)
    assert amplitude[np.searchsorted(time, 0.4e-6)] == pytest.approx(0.5 * (1 - math.exp(-2)), rel=0.01)


def test_doubler_level_of_ideal_diodes():
    scale, slope, bleed, peak = 1e-9, 0.04, 40e-9, 0.5
    stage = doubler(scale, slope, bleed)
    pump, env = stage.steady(peak)

    # each diode's mean current is scale exp(dc / slope) i0(peak / slope), and both carry the bleed
    pedestal = slope * math.log(scale * i0e(peak / slope) / bleed) + peak
    assert pump == pytest.approx(pedestal, abs=2e-3)
    assert env == pytest.approx(2 * pedestal, abs=3e-3)


def test_bleed_sets_the_fall_without_carrier():
    stage = doubler(bleed=40e-9, env_c=0.4e-12)
    time = np.arange(0, 1e-6, 10e-9)
    _, _, env = stage.run(time, np.zeros_like(time), (0.0, -0.5, 0.3))
    assert env[-1] == pytest.approx(0.3 - 0.1 * time[-1] / 1e-6, abs=2e-3)


def test_notch_modulation_depth_and_edges():
    time = np.arange(0, 10e-6, 10e-9)
    modulation = model.notch_modulation(time, [2e-6], 3e-6, 0.3)
    assert modulation[np.searchsorted(time, 1.9e-6)] == pytest.approx(1.0)
    assert modulation[np.searchsorted(time, 2.0e-6)] == pytest.approx(0.85, abs=0.02)
    assert modulation[np.searchsorted(time, 3.5e-6)] == pytest.approx(0.7)
    assert modulation[np.searchsorted(time, 5.2e-6)] == pytest.approx(1.0)


# average

def test_follower_constants_round_trip():
    sink, ratio, slope = 85.0, 8.5, 0.03
    tau = slope * (1 + 1 / ratio) / sink
    average = model.Average(sink, ratio, slope, 0.0, 3e-12, (np.array([-1.0, 1.0]), np.zeros(2)))
    up, down = average.follower(0.2), average.follower(-0.2)
    assert up == pytest.approx(sink * ratio, rel=0.02)
    assert down == pytest.approx(-sink, rel=0.02)
    assert model.follower_constants(tau, up, 0.2, -down, -0.2) == pytest.approx((sink, ratio, slope), rel=1e-4)


def test_follower_small_step_is_a_single_pole():
    sink, ratio, slope = 85.0, 8.5, 0.03
    tau = slope * (1 + 1 / ratio) / sink
    average = model.Average(sink, ratio, slope, 0.0, 3e-12, (np.array([-1.0, 1.0]), np.zeros(2)))
    time = np.arange(0, 2 * tau, tau / 200)
    avg = average.run(time, np.full_like(time, 0.301), 0.300)
    assert avg[200] - 0.300 == pytest.approx(0.001 * (1 - math.exp(-1)), rel=0.02)


# comparator

def flat(delay_s):
    return np.log([1e-3, 1.0]), np.log([delay_s, delay_s])


def comparator(trip_fall=0.075, hysteresis=0.03, fall_delay=0.5e-6, rise_delay=1.5e-6):
    return model.Comparator(trip_fall, hysteresis, flat(fall_delay), flat(rise_delay), 0.0, 1e-6)


def test_notch_pulse_follows_delays_and_slope():
    slope, avg_level = 0.1e6, 0.3
    time = np.arange(0, 20e-6, 2e-9)

    # env falls from avg at 0.1 V/us for 2 us, holds, and rises back from 6 us
    env = np.interp(time, [0, 1e-6, 3e-6, 6e-6, 8e-6, 20e-6], [0.3, 0.3, 0.1, 0.1, 0.3, 0.3])
    out = comparator().run(time, env, np.full_like(time, avg_level))
    rise = time[np.argmax(out > 0)]
    fall = time[len(out) - np.argmax(out[::-1] > 0)]
    cross_down = 1e-6 + 0.075 / slope
    cross_up = 6e-6 + (0.3 - 0.075 + 0.03 - 0.1) / slope
    assert rise == pytest.approx(cross_down + 0.5e-6, abs=5e-9)
    assert fall == pytest.approx(cross_up + 1.5e-6, abs=5e-9)
    assert fall - rise == pytest.approx(cross_up - cross_down + 1.0e-6, abs=1e-8)


def test_delay_table_is_log_log_with_power_law_below():
    table = (np.log([0.01, 0.04]), np.log([2e-6, 1e-6]))
    assert float(model.delay(table, 0.02)) == pytest.approx(2e-6 / math.sqrt(2), rel=1e-6)
    assert float(model.delay(table, 0.0025)) == pytest.approx(4e-6, rel=1e-6)
    assert float(model.delay(table, 0.1)) == pytest.approx(1e-6, rel=1e-6)


def test_ramp_lag_of_a_constant_delay():
    assert model.ramp_lag(flat(1.5e-6), 1e3) == pytest.approx(1.5e-3, rel=1e-3)


def test_offset_and_hysteresis_read_back_from_a_ramp():
    values = {"ramp_slope_mv_per_us": 1.0, "trip_fall_ramp_mv": 80.0, "hysteresis_ramp_mv": 36.0,
              "delay_fall_us": {"overdrive_mv": np.array([2.0, 8, 30, 120]), "delay_us": np.array([3.3, 2.2, 1.15, 0.65])},
              "delay_rise_us": {"overdrive_mv": np.array([2.0, 8, 30, 120]), "delay_us": np.array([3.4, 2.3, 1.25, 0.75])},
              "noise_mv_rms": 0.0, "noise_tau_us": 0.3}
    stage = model.Comparator.from_parameters(values)
    assert stage.trip_fall < 0.080 and stage.hysteresis < 0.036

    # the tester's ramp, read as the ramp procedure reads the transistors
    time = np.arange(0, 410e-6, 20e-9)
    tin = np.interp(time, [0, 10e-6, 210e-6, 410e-6], [0.45, 0.45, 0.25, 0.45])
    out = stage.run(time, tin, np.full_like(time, 0.4))
    falling, rising = ramp.trips(list(time), list(tin), list(out * 1.8), 1.8)
    assert (0.4 - falling) * 1e3 == pytest.approx(80.0, abs=0.1)
    assert (rising - falling) * 1e3 == pytest.approx(36.0, abs=0.1)


def test_noise_sequence_rms_and_correlation():
    noise = model.noise_sequence(200000, 1e-3, 0.3e-6, 10e-9, seed=3)
    assert np.std(noise) == pytest.approx(1e-3, rel=0.05)
    correlation = np.corrcoef(noise[:-30], noise[30:])[0, 1]
    assert correlation == pytest.approx(math.exp(-1), abs=0.05)
    assert np.array_equal(noise, model.noise_sequence(200000, 1e-3, 0.3e-6, 10e-9, seed=3))


# parameter file

def complete_file(path):
    entries = {name: 1.0 for name, (unit, _) in model.PARAMETERS.items() if "," not in unit}
    table = {"voltage": [0.0, 1.0], "current": [1e-9, 2e-9]}
    grid = {"env": [0.0, 1.0], "pump": [0.0, 1.0], "current": [[1e-9, 2e-9], [1e-9, 2e-9]]}
    entries.update(pump_iv=grid, env_iv=grid, pseudo_iv=table,
                   delay_fall_us={"overdrive_mv": [2.0, 20.0], "delay_us": [3.0, 1.0]},
                   delay_rise_us={"overdrive_mv": [2.0, 20.0], "delay_us": [3.0, 1.0]},
                   follower_error_down_mv=-200.0)
    model.write(path, entries)
    return json.loads(path.read_text())


def test_complete_parameter_file_loads(tmp_path):
    complete_file(tmp_path / "parameters.json")
    values = model.load(tmp_path / "parameters.json")
    assert values["tank_tau_us"] == 1.0
    assert values["pump_iv"]["current"].shape == (2, 2)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"tank_tau_us": {"value": 0.13, "un')
    with pytest.raises(model.ParameterError, match="not a parameter file"):
        model.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("env_pf"), "env_pf is missing"),
    (lambda raw: raw["env_pf"].update(unit="fF"), "env_pf is in 'fF'"),
    (lambda raw: raw["tank_tau_us"].update(value="fast"), "tank_tau_us is not numeric"),
    (lambda raw: raw["pump_pf"].update(value=float("nan")), "pump_pf holds a value that is not a finite number"),
    (lambda raw: raw["pseudo_iv"]["value"].update(current=[1e-9]), "pseudo_iv must hold"),
    (lambda raw: raw["env_iv"]["value"].update(current=[[1e-9, 2e-9]]), "env_iv's current is not env by pump"),
    (lambda raw: raw["delay_fall_us"]["value"].update(overdrive_mv=[20.0, 2.0]), "delay_fall_us needs overdrive_mv rising"),
])
def test_incomplete_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "parameters.json"
    raw = complete_file(path)
    change(raw)
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)


# bench

def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_bench_fails_when_a_simulation_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_AMP", "0.5")
    monkeypatch.setenv("SIGNOFF_DEPTH", "0.3")
    assert model_bench.main() == 1
    assert "run failed" in capsys.readouterr().err


def test_pseudo_resistor_is_read_from_the_filter(monkeypatch, tmp_path):
    pair = model_bench.pseudo_resistor().splitlines()
    assert [line.split()[0] for line in pair] == ["xmra", "xmrb"]
    assert all("$" not in line for line in pair)

    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "averaging_filter.spice").write_text(
        ".subckt averaging_filter in avg pbias vdd vss\n"
        "xmra mid mid in in sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError, match="1 pseudo-resistor devices"):
        model_bench.pseudo_resistor()


def sweep_case(name):
    data = records.read(CASES / f"{name}.dat", ["i(vavg)"])
    return model_bench.sweep_problem(np.asarray(data["time"]), np.asarray(data["i(vavg)"]), 0.02, 0.44, 0.005)


def test_sweep_that_converged_after_a_failed_aid_is_taken():
    assert sweep_case("pseudo_converged") is None


@pytest.mark.parametrize("name, message", [("pseudo_aborted", "holds 37 of its 85 points"), ("pseudo_short", "holds 70 of its 85 points")])
def test_sweep_without_a_solution_everywhere_is_refused(name, message):
    assert message in sweep_case(name)


def test_sweep_whose_stop_is_off_its_grid_is_taken():
    data = records.read(CASES / "pseudo_converged.dat", ["i(vavg)"])
    assert model_bench.sweep_problem(np.asarray(data["time"]), np.asarray(data["i(vavg)"]), 0.02, 0.4438, 0.005) is None


def test_sweep_over_the_wrong_range_is_refused():
    data = records.read(CASES / "pseudo_converged.dat", ["i(vavg)"])
    sweep = np.asarray(data["time"]) + 0.05
    assert "runs from 0.0700" in model_bench.sweep_problem(sweep, np.asarray(data["i(vavg)"]), 0.02, 0.44, 0.005)


def test_notch_deck_keeps_every_parameter_of_the_bench(monkeypatch, tmp_path):
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("VDD", "1.8"), ("AMP", "0.7"), ("DEPTH", "1.0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    bench = (Path(__file__).parent.parent / "benches" / "notch.sp").read_text()
    deck = model_bench.notch_deck(model_bench.Setting())
    wanted = {word.split("=")[0] for line in bench.splitlines() if line.startswith(".param amp=") for word in line.split()[1:]}
    given = {word.split("=")[0] for line in deck.splitlines() if line.startswith(".param amp=") for word in line.split()[1:]}
    assert wanted == given == {"amp", "depth", "width"}
    assert ".param amp=0.7 depth=1.0 width=3" in deck



def test_flat_names_of_the_extracted_macro():
    body = "vpump xdut.xenv.pump 0 dc 0.2\n.ic v(xdut.env)=0 v(xdut.xcmp.left)=1\nlet gain = vm(xdut.xcmp.left, xdut.xcmp.right)"
    assert model_bench.flat_names(body) == (
        "vpump xdut.xenv_pump 0 dc 0.2\n.ic v(xdut.env)=0 v(xdut.xcmp_left)=1\n"
        "let gain = vm(xdut.xcmp_left, xdut.xcmp_right)")


def test_extracted_top_is_told_by_the_netlist(tmp_path, monkeypatch):
    class Setting:
        pass

    setting = Setting()
    setting.netlist = tmp_path / "cells.spice"
    setting.netlist.write_text(".subckt comparator inp inn out pbias vdd vss\n.ends\n")
    assert not model_bench.extracted_top(setting)
    setting.netlist.write_text(".SUBCKT regenslicer rf dout test tin tavg vdd vss\n.ends\n")
    assert model_bench.extracted_top(setting)


def test_modulation_index_follows_c_mod():
    small, _ = model.modulation_indices(0.5e-12, switch_resistance=0)
    large, rf = model.modulation_indices(1e-12, switch_resistance=0)
    # by hand, 1 pF against the 92 pF tank turns the source current by about 15.6%, and 0.5 pF by 7.8%
    assert large == pytest.approx(15.6, rel=0.05)
    assert small == pytest.approx(7.8, rel=0.05)
    assert rf < 1


def test_modulation_index_vanishes_without_c_mod():
    index, rf = model.modulation_indices(1e-18)
    assert index < 1e-3 and rf < 1e-3


def test_mim_capacitance_of_the_load_switch():
    assert model.mim_capacitance(22, 22) == pytest.approx(0.981e-12, rel=0.002)
    assert model.mim_capacitance(22, 22, "low") < model.mim_capacitance(22, 22) < model.mim_capacitance(22, 22, "high")
