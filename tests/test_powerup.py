import numpy as np

from regenslicer import powerup, pulses

NOTCHES = [(start * 1e-6, (start + 3) * 1e-6) for start in range(100, 600, 100)]


def pulse(start_us, width_us=3.0):
    return (start_us * 1e-6, (start_us + width_us) * 1e-6)


def train(first_us):
    return [pulse(start + 0.5) for start in range(first_us, 600, 100)]


def test_every_notch_recovered():
    assert powerup.first_recovered(NOTCHES, train(100)) == 0


def test_missed_notches_before_the_first_recovered():
    assert powerup.window_counts(NOTCHES, train(300)) == ([0, 0, 1, 1, 1], [])
    assert powerup.first_recovered(NOTCHES, train(300)) == 2


def test_stray_pulse_holds_recovery_back_past_it():
    found = sorted(train(100) + [pulse(350)])
    assert powerup.window_counts(NOTCHES, found)[1] == [pulse(350)]
    assert powerup.first_recovered(NOTCHES, found) == 3


def test_stray_pulse_before_the_first_notch_is_not_held_against_it():
    assert powerup.first_recovered(NOTCHES, [pulse(0, 20)] + train(100)) == 0


def test_two_pulses_in_a_window_and_a_pulse_left_high():
    assert powerup.first_recovered(NOTCHES, [pulse(100.5, 0.5), pulse(101.5)] + train(200)) == 1
    stuck = [pulse(start + 0.5) for start in range(100, 500, 100)] + [(500.5e-6, None)]
    assert powerup.first_recovered(NOTCHES, stuck) is None


def test_model_stimulus_matches_the_bench():
    class Still:
        def run(self, time, amplitude, start, avg_start):
            zero = np.zeros_like(time)
            return zero, zero, zero

    time, modulation, _, _, _ = powerup.model_record(Still(), 0.5, 0.3)
    found = pulses.notches(list(time), list(modulation))
    assert [round(start * 1e6, 3) for start, _ in found] == [100.0 * index for index in range(1, 12)]
    assert all(round((end - start) * 1e6, 3) == 3.0 for start, end in found)
    assert min(modulation) == 0.7


RAMP_NOTCH = [(1100e-6, 1103e-6)]


def test_no_stray_time_for_a_pulse_inside_its_notch():
    assert powerup.stray_high(RAMP_NOTCH, [pulse(1100.8, 2.9)], 10e-6, 1.2e-3) == 0.0


def test_stray_pulse_counts_its_whole_length():
    found = [pulse(38, 100), pulse(1100.8, 2.9)]
    assert abs(powerup.stray_high(RAMP_NOTCH, found, 10e-6, 1.2e-3) - 100e-6) < 1e-12


def test_high_across_a_notch_counts_all_but_the_window():
    # high from 38 us to 1634 us, past a notch from 1100 to 1103 us whose window ends at 1105 us
    assert abs(powerup.stray_high(RAMP_NOTCH, [pulse(38, 1596)], 10e-6, 2e-3) - 1591e-6) < 1e-12


def test_high_at_the_end_counts_to_the_end_and_nothing_before_the_ramp_end():
    assert abs(powerup.stray_high(RAMP_NOTCH, [(5e-6, 20e-6), (1150e-6, None)], 10e-6, 1.2e-3) - 60e-6) < 1e-12
    assert powerup.stray_high(RAMP_NOTCH, [(1e-6, 9e-6)], 10e-6, 1.2e-3) == 0.0


def ramp_record(tmp_path, dout_high, stop_us=1200, notch=True):
    time = np.arange(0, stop_us * 1e-6, 0.05e-6)
    modulation = np.ones_like(time)
    if notch:
        modulation[(time >= 1100e-6) & (time < 1103e-6)] = 0.7
    dout = np.zeros_like(time)
    for rise, fall in dout_high:
        dout[(time >= rise * 1e-6) & (time < fall * 1e-6)] = 1.8
    path = tmp_path / "supply_ramp.dat"
    np.savetxt(path, np.column_stack([time, modulation, dout]), header="time v(mod) v(dout)", comments="")
    return path


def test_ramp_report_on_a_record(tmp_path, capsys):
    path = ramp_record(tmp_path, [(38, 138), (1101, 1103.5)])
    assert powerup.main(["ramp", str(path), "--ramp-end", "10e-6", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "dout_stray_us = 100.000" in out
    assert "notch_pulses = 1" in out
    assert "2.500 us" in out


def test_ramp_report_refuses_a_record_without_its_notch_or_cut_short(tmp_path):
    assert powerup.main(["ramp", str(ramp_record(tmp_path, [], notch=False)), "--ramp-end", "10e-6", "--vdd", "1.8"]) == 1
    assert powerup.main(["ramp", str(ramp_record(tmp_path, [], stop_us=1102)), "--ramp-end", "10e-6", "--vdd", "1.8"]) == 1
    assert powerup.main(["ramp", str(ramp_record(tmp_path, [])), "--vdd", "1.8"]) == 2
