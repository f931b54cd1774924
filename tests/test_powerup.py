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
