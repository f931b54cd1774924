from pathlib import Path

import pytest

from regenslicer import pulses
from regenslicer.records import RecordError

CASES = Path(__file__).parent / "cases"


def errors(name):
    return pulses.pattern_errors(CASES / name, 1.8)


def test_clean_pattern_has_no_error():
    assert errors("pattern_clean.dat") == (5, 0, 0)


def test_full_depth_pattern_finds_the_same_notches():
    assert errors("pattern_full_depth.dat") == (5, 0, 0)


def test_missed_notch():
    assert errors("pattern_missed.dat") == (5, 1, 0)


def test_extra_pulse_between_notches():
    assert errors("pattern_extra.dat") == (5, 0, 1)


def test_two_pulses_in_one_notch_miss_it_and_both_are_extra():
    assert errors("pattern_double.dat") == (5, 1, 2)


def test_pulse_past_the_window_is_extra_and_the_notch_missed():
    assert errors("pattern_late_pulse.dat") == (5, 1, 1)


def test_dout_high_before_counting_starts_is_ignored():
    assert errors("pattern_start_high.dat") == (5, 0, 0)


def test_dout_high_where_counting_starts_is_an_extra_pulse():
    assert errors("pattern_high_at_count_start.dat") == (5, 0, 1)


def test_notch_positions_and_widths():
    data = pulses.read(CASES / "pattern_clean.dat", ["mod", "dout"])
    found = pulses.notches(data["time"], data["mod"])
    widths = [round((end - start) * 1e6, 3) for start, end in found]
    starts = [round(start * 1e6, 3) for start, _ in found]
    assert starts == [20.0, 52.0, 68.0, 116.0, 132.0]
    assert widths == [3.0, 10.0, 2.0, 6.0, 10.0]


def test_notch_width():
    width, count = pulses.notch_width(CASES / "notch_3us.dat", 1.8)
    assert count == 1
    assert width == pytest.approx(2.6e-6, abs=5e-9)


def test_pulse_before_a_short_notch_counts_in_the_record_only():
    width, inside, total = pulses.notch_pulses(CASES / "notch_2us_extra.dat", 1.8)
    assert (inside, total) == (1, 2)
    assert width == pytest.approx(1.8e-6, abs=5e-9)


def test_chatter_in_a_short_notch_gives_two_pulses_and_the_first_width():
    width, inside, total = pulses.notch_pulses(CASES / "notch_2us_chatter.dat", 1.8)
    assert (inside, total) == (2, 2)
    assert width == pytest.approx(0.4e-6, abs=5e-9)


def test_notch_without_pulse_is_zero_width():
    assert pulses.notch_width(CASES / "notch_no_pulse.dat", 1.8) == (0.0, 0)


@pytest.mark.parametrize("name", ["pattern_truncated.dat", "pattern_wrong_header.dat", "missing.dat"])
def test_bad_record_fails(name):
    with pytest.raises(RecordError):
        errors(name)


def test_command_line(capsys):
    assert pulses.main(["pattern", str(CASES / "pattern_missed.dat"), "--vdd", "1.8"]) == 0
    assert "bit_errors = 1" in capsys.readouterr().out


def test_command_line_fails_on_a_truncated_record(capsys):
    assert pulses.main(["pattern", str(CASES / "pattern_truncated.dat"), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert "bit_errors" not in captured.out
    assert "error:" in captured.err


def test_recovered_bits():
    assert pulses.recovered_bits(CASES / "pattern_clean.dat", 1.8) == ("10110011", "10110011")
    assert pulses.recovered_bits(CASES / "pattern_missed.dat", 1.8) == ("10110011", "10100011")
    assert pulses.recovered_bits(CASES / "pattern_extra.dat", 1.8) == ("10110011", "11110011")


def test_recovered_bits_fail_on_a_truncated_record():
    with pytest.raises(RecordError):
        pulses.recovered_bits(CASES / "pattern_truncated.dat", 1.8)


def test_notch_train_widths_in_notch_order():
    missed, extra, widths = pulses.notch_train(CASES / "pattern_clean.dat", 1.8, 5)
    assert (missed, extra) == (0, 0)
    # the cases' pulses rise 0.4 us after each notch starts and fall 0.3 us after it ends
    assert widths == pytest.approx([width - 0.1e-6 for width in (3e-6, 10e-6, 2e-6, 6e-6, 10e-6)], abs=0.02e-6)


def test_notch_train_gives_zero_width_to_a_missed_notch():
    missed, extra, widths = pulses.notch_train(CASES / "pattern_missed.dat", 1.8, 5)
    assert (missed, extra) == (1, 0)
    assert widths[2] == 0.0 and min(widths[:2] + widths[3:]) > 1e-6


def test_notch_train_counts_an_extra_pulse():
    assert pulses.notch_train(CASES / "pattern_extra.dat", 1.8, 5)[:2] == (0, 1)


def test_notch_train_refuses_a_wrong_count_or_a_garbled_record():
    with pytest.raises(RecordError):
        pulses.notch_train(CASES / "pattern_clean.dat", 1.8, 2)
    with pytest.raises(RecordError):
        pulses.notch_train(CASES / "pattern_truncated.dat", 1.8, 5)
    with pytest.raises(RecordError):
        pulses.notch_train(CASES / "pattern_wrong_header.dat", 1.8, 5)


def pair_record(tmp_path, second_fall):
    import numpy as np
    time = np.arange(0, 52e-6, 0.02e-6)
    modulation = np.where(((time >= 20e-6) & (time < 23e-6)) | ((time >= 45e-6) & (time < 47e-6)), 0.7, 1.0)
    dout = np.where((time >= 21e-6) & (time < 23.5e-6), 1.8, 0.0)
    dout = np.where((time >= 46e-6) & (time < second_fall), 1.8, dout)
    path = tmp_path / "notch_pair.dat"
    np.savetxt(path, np.column_stack([time, modulation, dout]), header="time v(mod) v(dout)", comments="")
    return path


def test_notch_train_misses_a_notch_whose_pulse_never_falls(tmp_path):
    assert pulses.notch_train(pair_record(tmp_path, 47.5e-6), 1.8, 2) == (0, 0, pytest.approx([2.5e-6, 1.5e-6], abs=0.05e-6))
    missed, extra, widths = pulses.notch_train(pair_record(tmp_path, 1.0), 1.8, 2)
    assert (missed, extra) == (1, 0)
    assert widths[0] == pytest.approx(2.5e-6, abs=0.05e-6) and widths[1] == 0.0
